`timescale 1ps/1fs
// Model test bench
module rnm_tb import rnm_params::*; ;
    logic        rst_n = 1'b0;
    logic [3:0]  addr = 4'h3;
    logic [15:0] wdata = 16'd0;
    logic        we = 1'b0;
    logic [15:0] rdata;
    real         temp_c;
    logic        pfd_en = 1'b1, hold_track = 1'b0, steady = 1'b0;
    logic        lock, cal_done, cal_fail;
    int          failures;

    krest_rnm u_rnm (.*);

    // options
    string case_name = "cold";
    int    n_word = 24, f_word = 16384, g_word = -1, n2 = 24, f2 = 16384;
    int    band0 = 8, trim0 = 32;
    real   t_stop_us = 30.0, temp0 = temp_nom_c, temp1 = temp_nom_c, ramp_us = 100.0;
    real   settle_us = 2.0, vctrl0 = vdd_v / 2, vz0 = vdd_v / 2;
    real   step_s = 100e-12, share0 = 0.0, disturb_v = 0.0;
    int    dump, hold_opt = 0;
    int    ssc_code = 0, ssc2 = -1, n3 = 24, f3 = 16384;
    real   ssc_us = 1.0, ssc2_us = 1.0, word2_us = -1.0, word3_us = -1.0;
    string ssc_when = "lock";
    logic [15:0] status_q = 16'd0;

    // register write, between rising edges
    task automatic write(input logic [3:0] a, input logic [15:0] v);
        @(negedge u_rnm.ref_clk);
        addr = a; wdata = v; we = 1'b1;
        @(negedge u_rnm.ref_clk);
        we = 1'b0; addr = 4'h3;
    endtask

    // wait for lock and cal_done (or the stop time), then settle_us more
    task automatic wait_done();
        while (!(lock === 1'b1 && cal_done === 1'b1) && `now_s < t_stop_us * 1e-6)
            @(posedge u_rnm.ref_clk);
    endtask

    task automatic wait_locked();
        wait_done();
        #(settle_us * 1e6);
    endtask

    // a new word: lock and cal_done fall, then come back
    task automatic new_word(input int n, input int f, input string tag);
        $display("RES t_%s_s = %.12e", tag, `now_s);
        write(4'h0, 16'(n));
        write(4'h1, 16'(f));
        while (cal_done === 1'b1 && `now_s < t_stop_us * 1e-6) @(posedge u_rnm.ref_clk);
        wait_done();
    endtask

    // Start a cold start from reset: bias from bias_start, filter empty.
    task automatic cold_start();
        #(20e3);
        rst_n = 1'b1;
        $display("RES t_release_s = %.12e", `now_s);

        // the logic's reset synchroniser takes two edges
        repeat (3) @(posedge u_rnm.ref_clk);
        if (n_word != 24) write(4'h0, 16'(n_word));
        if (f_word != 16384) write(4'h1, 16'(f_word));
        if (g_word >= 0) write(4'h3, 16'(g_word));
    endtask

    // Start locked from a state, with dref's first edge step_s late (the loop bench's start).
    task automatic warm_start();
        real t_ref, t_dref;
        pfd_en = 1'b0;
        #(20e3);
        rst_n = 1'b1;
        u_rnm.u_vco.set_main(1.0);
        u_rnm.u_lpf.set_state(vctrl0, vz0);
        repeat (3) @(posedge u_rnm.ref_clk);
        write(4'h0, 16'(n_word));
        write(4'h1, 16'(f_word));
        write(4'h2, 16'(band0 + 16));
        write(4'h3, 16'(g_word >= 0 ? g_word : 26400));
        write(4'h4, 16'(trim0));

        // g stays as written (freeze, gear 3), the track parked (resume | park)
        write(4'h6, 16'h7);
        write(4'h7, 16'h6);
        repeat (16) @(posedge u_rnm.ref_clk);

        // align the divider's next edge with the next dref, step_s early, once d has moved
        @(negedge u_rnm.ref_clk);
        #(10.0);
        t_ref  = `now_s + 0.5 / f_ref_hz - 10e-12;
        t_dref = t_ref + dtc_delay_s[u_rnm.d];
        u_rnm.u_lpf.set_state(vctrl0, vz0);
        u_rnm.u_vco.align(u_rnm.u_mmd.target_cycles, t_dref - step_s - mmd_delay_s);
        pfd_en = 1'b1;
        $display("RES t_release_s = %.12e", t_ref);
        $display("RES t_step_s = %.12e", t_dref);
    endtask

    // per reference edge
    initial dump = $fopen("cycles.txt", "w");

    always @(posedge u_rnm.ref_clk) if (rst_n) begin
        real t, phase;
        logic [15:0] g, status;
        t = `now_s;
        phase = u_rnm.u_vco.phase_at(t);
        g = rdata;

        // the status register, between writes
        status = 16'hffff;
        if (!we) begin
            #1 addr = 4'h8;
            #1 status = rdata;
            addr = 4'h3;
        end
        if (!we) status_q = status;
        $fwrite(dump, {"%.12e %.17e %.6e %.6e %0d %0d %0d %0d %0d %0d %0d %0d %0d ",
                       "%.6e %0d %.6e %.6e %.6e %0d %0d %.3f %0d "},
                t, phase, u_rnm.vctrl_v, u_rnm.vz_v, u_rnm.b,
                lock, cal_done, cal_fail, u_rnm.hold, u_rnm.bfast, u_rnm.preset, u_rnm.trim,
                g, u_rnm.err_s, u_rnm.cycles, u_rnm.share, u_rnm.m_main, u_rnm.f_hz,
                u_rnm.d, u_rnm.p, temp_c, status);
        // the SSC ramp R and the word in use, N 2^24 + F 2^8 - R (2^-24 of a period); a
        // netlist has no such nets
`ifdef RNM_NETLIST
        $fwrite(dump, "x x\n");
`else
        $fwrite(dump, "%0d %0d\n", u_rnm.u_logic.u_ssc.ramp,
                int'(u_rnm.u_logic.word_n) * 2**24 + int'(u_rnm.u_logic.f_in_use) * 2**8
                - int'(u_rnm.u_logic.u_ssc.ramp));
`endif
    end

    initial begin
        void'($value$plusargs("case=%s", case_name));
        void'($value$plusargs("n=%d", n_word));
        void'($value$plusargs("f=%d", f_word));
        void'($value$plusargs("g=%d", g_word));
        void'($value$plusargs("n2=%d", n2));
        void'($value$plusargs("f2=%d", f2));
        void'($value$plusargs("band=%d", band0));
        void'($value$plusargs("trim=%d", trim0));
        void'($value$plusargs("hold_track=%d", hold_opt));
        void'($value$plusargs("t_stop_us=%f", t_stop_us));
        void'($value$plusargs("temp_c=%f", temp0));
        void'($value$plusargs("temp_end_c=%f", temp1));
        void'($value$plusargs("ramp_us=%f", ramp_us));
        void'($value$plusargs("settle_us=%f", settle_us));
        void'($value$plusargs("vctrl=%f", vctrl0));
        void'($value$plusargs("vz=%f", vz0));
        void'($value$plusargs("step_s=%f", step_s));
        void'($value$plusargs("share=%f", share0));
        void'($value$plusargs("disturb_v=%f", disturb_v));
        void'($value$plusargs("ssc=%d", ssc_code));
        void'($value$plusargs("ssc_when=%s", ssc_when));
        void'($value$plusargs("ssc_us=%f", ssc_us));
        void'($value$plusargs("ssc2=%d", ssc2));
        void'($value$plusargs("ssc2_us=%f", ssc2_us));
        void'($value$plusargs("word2_us=%f", word2_us));
        void'($value$plusargs("word3_us=%f", word3_us));
        void'($value$plusargs("n3=%d", n3));
        void'($value$plusargs("f3=%d", f3));
        temp_c = temp0;
        hold_track = hold_opt[0];

        // cold start, lock time, spur run, DR-3, short DTC range
        if (case_name == "cold") begin
            steady = 1'b1;
            cold_start();
        end

        // phase step from a locked state
        else if (case_name == "step")
            warm_start();

        // DR-17: lock, then the temperature ramp
        else if (case_name == "temp_ramp") begin
            steady = 1'b1;
            cold_start();
            wait_locked();
            $display("RES t_ramp_s = %.12e", `now_s);
            for (real x = 0; x < 1.0; x += 10e-3 / ramp_us) begin
                temp_c = temp0 + (temp1 - temp0) * x;
                #(10e3);
            end
            temp_c = temp1;
        end

        // DR-22: lock, the die warms while the track follows, then a new word (or, with
        // disturb_v, vctrl pulled there: a loss of lock); DR-23: the track's release
        else if (case_name == "relock" || case_name == "loss" || case_name == "release") begin
            cold_start();
            wait_locked();
            if (case_name != "release") begin
                if (share0 != 0.0 || temp1 != temp0) begin
                    temp_c = temp1;
                    u_rnm.u_track.set_share(share0);
                    u_rnm.u_vco.set_main(1.0 + share0);
                    #(settle_us * 1e6);
                end
                $display("RES t_event_s = %.12e", `now_s);
                if (case_name == "relock") begin
                    write(4'h0, 16'(n2));
                    write(4'h1, 16'(f2));
                end else
                    u_rnm.u_lpf.set_state(disturb_v, disturb_v);
            end
        end

        // SSC (DR-26, DR-27, DR-30): the code written at reset, at the entry to calibration,
        // or ssc_us after lock; a second word word2_us after that, a third word3_us after the
        // relock; a second code ssc2 ssc2_us after the last of these
        else if (case_name == "ssc") begin
            steady = (word2_us < 0.0 && word3_us < 0.0);
            cold_start();
            if (ssc_when == "reset") begin
                $display("RES t_ssc_s = %.12e", `now_s);
                write(4'h9, 16'(ssc_code));
            end else if (ssc_when == "calibrate") begin
                while (status_q[11:8] != 4'd5 && `now_s < t_stop_us * 1e-6)
                    @(posedge u_rnm.ref_clk);
                $display("RES t_ssc_s = %.12e", `now_s);
                write(4'h9, 16'(ssc_code));
            end
            wait_done();
            if (ssc_when == "lock") begin
                #(ssc_us * 1e6);
                $display("RES t_ssc_s = %.12e", `now_s);
                write(4'h9, 16'(ssc_code));
            end
            if (word2_us >= 0.0) begin
                #(word2_us * 1e6);
                new_word(n2, f2, "word2");
            end
            if (word3_us >= 0.0) begin
                #(word3_us * 1e6);
                new_word(n3, f3, "word3");
            end
            if (ssc2 >= 0) begin
                #(ssc2_us * 1e6);
                $display("RES t_ssc2_s = %.12e", `now_s);
                write(4'h9, 16'(ssc2));
            end
        end

        else begin
            $display("ERROR unknown case %s", case_name);
            $finish;
        end
    end

    // stop
    initial begin
        #1;
        #((t_stop_us * 1e6) - 1);
        $fclose(dump);
        $display("RES failures = %0d", failures);
        $display("END");
        $finish;
    end
endmodule
