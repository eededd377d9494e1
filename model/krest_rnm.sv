`timescale 1ps/1fs
// KREST loop on real-number models
module krest_rnm import rnm_params::*; (
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    input  real         temp_c,
    input  logic        pfd_en,       // low: the PFD ignores its inputs (warm starts)
    input  logic        hold_track,   // holds the track whatever the logic asks (spur runs)
    input  logic        steady,       // lock must not fall after cal_done
    output logic        lock,
    output logic        cal_done,
    output logic        cal_fail,
    output int          failures
);
    logic       ref_clk = 1'b0;
    logic       dref, div, bb, up, dn;
    logic [3:0] p, b;
    logic [8:0] d;
    logic [5:0] trim;
    logic [4:0] sc;
    logic       preset, bfast, hold, out;

    real t0_s, a_v, b_vps, c_v, tau_s, vctrl_v, vz_v;
    int  seg;
    real i_up_a, i_dn_a, i_dc_a, err_s;
    int  cycles;
    real share, m_main, f_hz, target_cycles, hit_cycles, t_hit_s;

    // reference
    always #(0.5e12 / f_ref_hz) ref_clk = ~ref_clk;

    // logic
    krest_logic u_logic (
        .clk(ref_clk), .rst_n, .addr, .wdata, .we, .rdata, .bb, .div, .sense(1'b0),
        .p, .d, .b, .trim, .sc, .preset, .bfast, .hold, .lock, .cal_done, .cal_fail, .out
    );

    // analog blocks
    dtc u_dtc (.ref_clk, .d, .dref);

    pfd_cp u_pfd_cp (
        .dref, .div, .en(pfd_en), .trim, .m_main, .up, .dn,
        .i_up_a, .i_dn_a, .i_dc_a, .err_s, .cycles
    );

    lpf u_lpf (
        .i_up_a, .i_dn_a, .i_dc_a, .preset, .tick(ref_clk),
        .t0_s, .a_v, .b_vps, .c_v, .tau_s, .seg, .vctrl_v, .vz_v
    );

    track u_track (.tick(ref_clk), .hold(hold | hold_track), .vctrl_v, .share);

    vco u_vco (
        .band(b), .en(rst_n), .bfast, .track_share(share), .temp_c,
        .t0_s, .a_v, .b_vps, .c_v, .tau_s, .seg, .target_cycles,
        .hit_cycles, .t_hit_s, .m_main, .f_hz
    );

    mmd u_mmd (.t_hit_s, .hit_cycles, .f_hz, .p, .target_cycles, .div);

    bbpd u_bbpd (.dref, .div, .bb);

    // assertions
    int  since_reset = 0;
    logic done_seen = 1'b0;

    initial failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("ASSERT %0.4f us: %s", `now_s * 1e6, what);
    endtask

    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            since_reset  = 0;
            done_seen = 1'b0;
        end else begin
            if (since_reset < 4) since_reset++;
            if (since_reset >= 4) begin
                // An XOR reduction is x on any unknown bit; Icarus' $isunknown misreads a
                // concatenation.
                assert (^{p, d, b, trim, preset, bfast, hold, out} !== 1'bx)
                    else fail($sformatf("unknown output p=%b d=%b b=%b trim=%b preset=%b bfast=%b",
                                        p, d, b, trim, preset, bfast) +
                              $sformatf(" hold=%b out=%b", hold, out));
                assert (^{lock, cal_done, cal_fail, rdata} !== 1'bx)
                    else fail($sformatf("unknown status lock=%b cal_done=%b cal_fail=%b rdata=%h",
                                        lock, cal_done, cal_fail, rdata));
            end
            assert (vctrl_v >= 0.0 && vctrl_v <= vdd_v)
                else fail($sformatf("vctrl %.4f V outside the rails", vctrl_v));
            if (steady && done_seen) begin
                assert (lock === 1'b1) else fail("lock fell after cal_done");
                assert (cal_done === 1'b1) else fail("cal_done fell");
                assert (vctrl_v >= 0.2 && vctrl_v <= vdd_v - 0.2)
                    else fail($sformatf("vctrl %.4f V outside the window after cal_done", vctrl_v));
                assert (d != 9'd511 || cal_fail)
                    else fail("DTC code saturated after cal_done");
            end
            if (cal_done === 1'b1 && lock === 1'b1) done_seen = 1'b1;
        end
    end
endmodule
