`timescale 1ps/1fs
// Behavioural closed loop around the KREST logic
module loop_tb #(
    parameter int  N_WORD   = 24,
    parameter int  F_WORD   = 16384,
    parameter int  G_WORD   = -1,        // written after reset when >= 0
    parameter int  BAND_WORD = -1,       // written after reset when >= 0
    parameter int  MU_WORD  = -1,        // written after reset when >= 0
    parameter int  F_LATER  = -1,        // new fractional word at T_LATER when >= 0
    parameter real T_LATER  = 15e6,      // ps
    parameter real LSB      = 1.0,       // DTC step, ps
    parameter real LEAK     = 0.0,       // current into vctrl, A (a static phase offset)
    parameter real BB_SKEW  = 0.0,       // bbpd offset: bb = 1 when t_dref - t_div > this, ps
    parameter real JITTER   = 0.3,       // rms jitter of dref, ps
    parameter real ICP      = 150e-6,    // pump current, A
    parameter int  SEED     = 11,
    parameter real T_STOP   = 20e6       // ps
);
    // loop: the second review's linear model (3 MHz crossing)
    localparam real R = 503.0, C = 448e-12, KVF = 1.0, VMID = 0.35;
    localparam real F_FAST = 10.0e9, BAND_RATIO = 0.93;     // band 0 at vctrl = VMID
    localparam real V_LOW = 0.15, V_HIGH = 0.55;            // the ring's tuning ends
    localparam real T_REF = 4000.0, T_DTC0 = 210.0;

    logic clk = 1'b0, rst_n = 1'b0, we = 1'b0, bb = 1'b0, div = 1'b0, sense = 1'b0;
    logic [3:0] addr = '0;
    logic [15:0] wdata = '0, rdata;
    logic [3:0] p, b;
    logic [8:0] d;
    logic [5:0] trim;
    logic [4:0] sc;
    logic preset, bfast, hold, lock, cal_done, cal_fail, out;

    krest_logic dut (.*);

    initial #2000 forever #2000 clk = ~clk;

    // ring: phase in cycles, frequency from band and vctrl
    real theta = 0.0, t_theta = 0.0, fv = 6e9, vint = VMID, target = 24.0;
    function automatic real ring_f(input logic [3:0] band, input real v);
        real vc;
        vc = (v < V_LOW) ? V_LOW : (v > V_HIGH ? V_HIGH : v);
        return F_FAST * (BAND_RATIO ** band) * (1.0 + KVF * (vc - VMID));
    endfunction
    task automatic advance();
        theta   = theta + fv * ($realtime - t_theta) * 1e-12;
        t_theta = $realtime;
    endtask
    task automatic retune();
        advance();
        if (preset) vint = VMID;
        fv = ring_f(b, vint);
    endtask
    always @(b or preset) retune();

    // pump: charge at the end of each PFD pulse, the resistor's share as a phase kick
    real t_up, t_dn, t_dref, t_div = -1e9;
    bit up_on = 0, dn_on = 0, decided = 1;
    real err_sum = 0.0, err_sq = 0.0;
    int err_n = 0;
    task automatic record(input real err_ps);
        if (!preset) begin
            err_sum += err_ps;
            err_sq  += err_ps * err_ps;
            err_n++;
        end
    endtask
    task automatic pump(input real tau_ps);
        advance();
        // the pulse lifts vctrl by ICP * R, within the ring's tuning range
        if (!preset) begin
            theta = theta + (ring_f(b, vint + (tau_ps > 0.0 ? ICP : -ICP) * R)
                             - ring_f(b, vint)) * (tau_ps > 0.0 ? tau_ps : -tau_ps) * 1e-12;
            vint  = vint + ICP * tau_ps * 1e-12 / C;
        end
        retune();
    endtask

    // trim and leakage, once a cycle
    always @(posedge clk) if (!preset) begin
        advance();
        vint = vint + (LEAK + (real'(trim) - 32.0) / 32.0 * 0.003 * ICP) * T_REF * 1e-12 / C;
        retune();
    end

    // divider: p latched at its own edge
    real wait_ps;
    initial forever begin
        advance();
        wait_ps = (target - theta) / fv * 1e12;
        if (wait_ps > 50.0) begin
            #50;
        end else begin
            #(wait_ps > 0.0 ? wait_ps : 0.0);
            advance();
            target = target + 16.0 + real'(p);
            div = 1'b1;
            t_div = $realtime;
            if (up_on) begin
                up_on = 0;
                record(t_dref - t_div);
                pump(t_div - t_up);
                if (!decided) begin
                    bb = (t_dref - t_div) > BB_SKEW;
                    decided = 1;
                end
            end else begin
                dn_on = 1;
                t_dn = t_div;
            end
            #1000 div = 1'b0;
        end
    end

    // DTC on the reference, with jitter
    int seed = SEED;
    real t_edge;
    always @(posedge clk) begin
        t_edge = T_DTC0 + real'(d) * LSB + JITTER * real'($dist_normal(seed, 0, 1000)) / 1000.0;
        #(t_edge);
        t_dref = $realtime;
        if (dn_on) begin
            dn_on = 0;
            record(t_dref - t_div);
            pump(-(t_dref - t_dn));
            bb = (t_dref - t_div) > BB_SKEW;
            decided = 1;
        end else begin
            up_on = 1;
            t_up = t_dref;
            decided = 0;
        end
    end

    // register writes on the falling edge
    task automatic wr(input logic [3:0] a, input logic [15:0] v);
        @(negedge clk); addr = a; wdata = v; we = 1'b1;
        @(negedge clk); we = 1'b0; addr = 4'h3;
    endtask

    // progress: state changes, lock and cal_done
    real t_lock = -1.0, t_cal = -1.0;
    int lock_falls = 0;
    always @(dut.state) $display("STATE %0.3f %0d band=%0d g=%0d", $realtime * 1e-6, dut.state, b,
                                 dut.g);
    always @(posedge lock) begin
        t_lock = $realtime;
        $display("LOCK %0.3f", $realtime * 1e-6);
    end
    always @(negedge lock) if (rst_n) begin
        lock_falls++;
        $display("UNLOCK %0.3f", $realtime * 1e-6);
    end
    always @(posedge cal_done) begin
        t_cal = $realtime;
        $display("CALDONE %0.3f g=%0d", $realtime * 1e-6, dut.g);
    end
    always @(posedge cal_fail) $display("CALFAIL %0.3f g=%0d", $realtime * 1e-6, dut.g);

    initial begin
        #20000 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        if (N_WORD != 24) wr(4'h0, 16'(N_WORD));
        if (F_WORD != 16384) wr(4'h1, 16'(F_WORD));
        if (G_WORD >= 0) wr(4'h3, 16'(G_WORD));
        if (BAND_WORD >= 0) wr(4'h2, 16'(BAND_WORD));
        if (MU_WORD >= 0) wr(4'h5, 16'(MU_WORD));
        if (F_LATER >= 0) begin
            #(T_LATER - $realtime);
            err_sum = 0.0; err_sq = 0.0; err_n = 0;
            $display("WORD %0.3f %0d", $realtime * 1e-6, F_LATER);
            wr(4'h1, 16'(F_LATER));
        end
        #(T_STOP - 2e6 - $realtime);
        err_sum = 0.0; err_sq = 0.0; err_n = 0;
        #2e6;
        $display("RESULT t_lock_us=%0.4f t_cal_us=%0.4f lock=%0d cal_done=%0d cal_fail=%0d",
                 t_lock * 1e-6, t_cal * 1e-6, lock, cal_done, cal_fail);
        $display("RESULT g=%0d band=%0d trim=%0d vctrl=%0.4f state=%0d lock_falls=%0d",
                 dut.g, b, trim, vint, dut.state, lock_falls);
        $display("RESULT err_mean_ps=%0.4f err_rms_ps=%0.4f err_n=%0d f_ghz=%0.6f",
                 err_sum / err_n, $sqrt(err_sq / err_n - (err_sum / err_n) ** 2), err_n,
                 fv * 1e-9);
        $display("DONE");
        $finish;
    end
endmodule
