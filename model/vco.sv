`timescale 1ps/1fs
// Ring oscillator and its bias
module vco import rnm_params::*; (
    input  logic [3:0] band,
    input  logic       en,           // bias on
    input  logic       bfast,        // vco_bias filter bypassed
    input  real        track_share,  // track current, share of the parked main current
    input  real        temp_c,
    input  real        t0_s,         // filter trajectory
    input  real        a_v,
    input  real        b_vps,
    input  real        c_v,
    input  real        tau_s,
    input  int         seg,
    input  real        target_cycles, // phase the mmd waits for
    output real        hit_cycles,    // target_cycles, once t_hit_s is computed for it
    output real        t_hit_s,       // when the phase reaches hit_cycles
    output real        m_main,        // main current, share of parked (the pump follows it)
    output real        f_hz           // frequency at the segment's start
);
    localparam int NV = $size(vco_vctrl_v);

    // segment
    real ts = 0.0, phi_s = 0.0, f_s, k_s, b_s, c_s, tau;

    // main current: settles to 1 + track from bias_start (en), fast while bfast is high
    real m_target = 1.0, m_tau = 1.0, t_m = 0.0;

    // tuning table: f and df/dv at v, linear between points, held beyond the ends
    task automatic tune(input int bd, input real v, output real f, output real k);
        int i;
        real x;
        if (v <= vco_vctrl_v[0]) begin
            f = vco_f_hz[bd][0];
            k = 0.0;
        end else if (v >= vco_vctrl_v[NV-1]) begin
            f = vco_f_hz[bd][NV-1];
            k = 0.0;
        end else begin
            i = 0;
            while (v > vco_vctrl_v[i+1]) i++;
            k = (vco_f_hz[bd][i+1] - vco_f_hz[bd][i]) / (vco_vctrl_v[i+1] - vco_vctrl_v[i]);
            x = v - vco_vctrl_v[i];
            f = vco_f_hz[bd][i] + k * x;
        end
    endtask

    // Phase within the segment, f linear in vctrl about its start, and
    // vctrl(u) − vctrl(0) = b·u + c·(exp(−u/τ) − 1) from the filter.
    function automatic real phase_at(input real t);
        real u;
        u = t - ts;
        return phi_s + f_s * u
             + k_s * (b_s * u * u / 2 + c_s * (tau * (1 - $exp(-u / tau)) - u));
    endfunction

    function automatic real freq_at(input real t);
        real u;
        u = t - ts;
        return f_s + k_s * (b_s * u + c_s * ($exp(-u / tau) - 1));
    endfunction

    // Newton from the segment's own frequency; f barely moves within a segment
    function automatic real time_at(input real phi);
        real t, step;
        t = ts + (phi - phi_s) / f_s;
        for (int n = 0; n < 8; n++) begin
            step = (phase_at(t) - phi) / freq_at(t);
            t = t - step;
            if (step < 1e-19 && step > -1e-19) break;
        end
        return t;
    endfunction

    // the mmd's next edge
    task automatic predict();
        hit_cycles = target_cycles;
        t_hit_s    = time_at(target_cycles);
    endtask

    // New segment at the present time: band, main current and temperature are held over it.
    // f = f_band(vctrl) · (1 + vco_main_share·(m − 1)) · (1 + vco_temp_coef·(T − temp_nom_c))
    task automatic resegment();
        real t, v, f, k, scale;
        int bd;
        t = `now_s;
        phi_s = phase_at(t);

        // main current: relax with the old target, then take the new one
        if (en)
            m_main = m_target + (m_main - m_target) * $exp(-(t - t_m) / m_tau);
        else
            m_main = bias_start;
        t_m      = t;
        m_target = 1.0 + track_share;
        m_tau    = bfast ? bias_tau_fast_s : bias_tau_slow_s;

        // filter trajectory seen from t
        tau = tau_s;
        c_s = c_v * $exp(-(t - t0_s) / tau_s);
        b_s = b_vps;
        v   = a_v + b_vps * (t - t0_s) + c_s;

        bd = $isunknown(band) ? 0 : band;
        tune(bd, v, f, k);
        scale = (1 + vco_main_share * (m_main - 1))
              * (1 + vco_temp_coef * (temp_c - temp_nom_c));
        f_s = f * scale;
        k_s = k * scale;
        ts  = t;
        f_hz = f_s;
        predict();
    endtask

    // Set the phase so that it reaches phi at time t (warm starts: the divider's first edge).
    task automatic align(input real phi, input real t);
        phi_s = 0.0;
        phi_s = phi - phase_at(t);
        predict();
    endtask

    // Set the main current (a die that warmed while the track followed).
    task automatic set_main(input real m);
        m_main   = m;
        m_target = m;
        t_m      = `now_s;
    endtask

    initial begin
        m_main = bias_start;
        tau = 1.0;
        f_s = 1e9;
        k_s = 0.0;
        b_s = 0.0;
        c_s = 0.0;
    end

    always @(seg or band or en or bfast or track_share or temp_c) resegment();

    always @(target_cycles) predict();
endmodule
