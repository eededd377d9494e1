`timescale 1ps/1fs
// Phase-frequency detector and charge pump
module pfd_cp import rnm_params::*; (
    input  logic       dref,
    input  logic       div,
    input  logic       en,
    input  logic [5:0] trim,
    input  real        m_main,
    output logic       up,
    output logic       dn,
    output real        i_up_a,
    output real        i_dn_a,
    output real        i_dc_a,
    output real        err_s,     // t_dref − t_div of the last cycle
    output int         cycles     // counts completed cycles (both edges in)
);
    real t_dref = 0.0, t_div = 0.0;

    initial begin
        up = 1'b0;
        dn = 1'b0;
        cycles = 0;
        err_s = 0.0;
    end

    // tri-state PFD, idle while en is low (warm starts)
    always @(posedge dref) if (en) begin
        t_dref = `now_s;
        up = 1'b1;
    end

    always @(posedge div) if (en) begin
        t_div = `now_s;
        dn = 1'b1;
    end

    // reset after both edges
    always @(posedge up or posedge dn) if (up && dn) begin
        err_s  = t_dref - t_div;
        cycles = cycles + 1;
        up <= #(pfd_reset_delay_s * 1e12) 1'b0;
        dn <= #(pfd_reset_delay_s * 1e12) 1'b0;
    end

    // Currents follow the ring's main current m, as the pump's reference is a copy of it.
    // Trim: (code − 32)/32 · cp_trim_span of the up current, into vctrl.
    always @* begin
        real icp, code;
        icp    = cp_i_up_a * m_main;
        code   = $isunknown(trim) ? 32.0 : trim;
        i_up_a = up ? icp : 0.0;
        i_dn_a = dn ? cp_i_dn_a * m_main : 0.0;
        i_dc_a = (code - 32.0) / 32.0 * cp_trim_span * icp + cp_leak_a;
    end
endmodule
