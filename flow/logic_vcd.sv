`timescale 1ps/1fs
// Switching activity of the logic in locked operation
module logic_vcd;
    string file = "logic.vcd";
    real   after_us = 1.0;

    // the logic's nets and cell pins, from after_us past lock and cal_done to the run's end
    initial begin
        void'($value$plusargs("vcd=%s", file));
        void'($value$plusargs("vcd_after_us=%f", after_us));
        wait (rnm_tb.lock === 1'b1 && rnm_tb.cal_done === 1'b1);
        #(after_us * 1e6);
        @(posedge rnm_tb.u_rnm.ref_clk);
        $display("RES t_vcd_s = %.12e", $realtime * 1e-12);
        $dumpfile(file);
        $dumpvars(2, rnm_tb.u_rnm.u_logic);
    end
endmodule
