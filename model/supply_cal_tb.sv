`timescale 1ps/1ps
// KREST supply calibration around a reference-rate phase model of the loop
module supply_cal_tb;
    localparam real T = 4.0e-9;                 // reference period

    // the ring's pushing (1/V): P0 below the split's pole, a + b code above it
    real p0, pa, pb, fp_hz;
    // the loop: x' = T y - kp x - ki i, i' = x (x: time error at the phase detector)
    real kp, ki;
    // the loop's own time error (s rms) from ring-like noise, and the flop's white noise
    real noise_w, flop_s;
    // the supply: white (V rms of N(0,1) into its band filters), a tone, a step
    real white_w, tone_v, tone_hz, step_v, step_s, ripple_s;
    // the sense: its high-pass corner and input noise (V rms)
    real sense_hz, sense_n;
    // run: cycles, the code loaded at the start
    integer cycles, start_code, seed_v, seed_n, seed_s, blk_arg, thr_arg;

    logic clk = 1'b0, rst_n = 1'b0, run = 1'b0, enable = 1'b0, load = 1'b0;
    logic sense = 1'b0, bb = 1'b0;
    logic [4:0] load_code, code;
    logic [1:0] blk;
    logic [4:0] thr;

    supply_cal dut (.clk, .rst_n, .sense, .bb, .run, .enable, .blk, .thr, .load, .load_code,
                    .code);

    // states
    real w_hp, w_lp, ripple, v, split_lp, ring_y, x, xi, nx, ni, sense_lp, t;
    real a_w, a_split, a_sense, a_lp;
    integer n;
    integer fd;
    logic [4:0] code_prev;

    initial begin
        if (!$value$plusargs("p0=%f", p0) || !$value$plusargs("pa=%f", pa) ||
            !$value$plusargs("pb=%f", pb) || !$value$plusargs("fp=%f", fp_hz) ||
            !$value$plusargs("kp=%f", kp) || !$value$plusargs("ki=%f", ki) ||
            !$value$plusargs("noise_w=%f", noise_w) || !$value$plusargs("flop=%f", flop_s) ||
            !$value$plusargs("white_w=%f", white_w) || !$value$plusargs("tone_v=%f", tone_v) ||
            !$value$plusargs("tone_hz=%f", tone_hz) || !$value$plusargs("step_v=%f", step_v) ||
            !$value$plusargs("step_s=%f", step_s) || !$value$plusargs("ripple_s=%f", ripple_s) ||
            !$value$plusargs("sense_hz=%f", sense_hz) || !$value$plusargs("sense_n=%f", sense_n) ||
            !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("code=%d", start_code) ||
            !$value$plusargs("seed=%d", seed_v) || !$value$plusargs("blk=%d", blk_arg) ||
            !$value$plusargs("thr=%d", thr_arg)) begin
            $display("supply_cal_tb: missing plusarg");
            $fatal(1);
        end
        seed_n = seed_v + 1;
        seed_s = seed_v + 2;
        blk = blk_arg[1:0];
        thr = thr_arg[4:0];
        // first-order sections at the reference rate: y += a (x - y)
        a_w     = 1.0 - $exp(-2.0 * 3.14159265358979 * 1.0e4 * T);   // white's 10 kHz corner
        a_lp    = 1.0 - $exp(-2.0 * 3.14159265358979 * 1.0e8 * T);   // white's 100 MHz corner
        a_split = 1.0 - $exp(-2.0 * 3.14159265358979 * fp_hz * T);
        a_sense = 1.0 - $exp(-2.0 * 3.14159265358979 * sense_hz * T);
        w_hp = 0.0; w_lp = 0.0; v = 0.0; split_lp = 0.0;
        x = 0.0; xi = 0.0; nx = 0.0; ni = 0.0; sense_lp = 0.0;
        fd = $fopen("codes.txt", "w");
        load_code = start_code[4:0];
        #1000 rst_n = 1'b1;
        #4000 load = 1'b1;
        #4000 load = 1'b0;
        enable = 1'b1;
        run = 1'b1;
    end

    always #2000 clk = ~clk;

    // one reference cycle of the supply, the ring, the loop, the flop and the sense
    always @(negedge clk) if (run) begin
        t = n * T;
        // white: N(0,1) through 100 MHz low-pass and 10 kHz high-pass
        w_lp = w_lp + a_lp * (white_w * ($dist_normal(seed_v, 0, 1000000) / 1.0e6) - w_lp);
        w_hp = w_hp + a_w * (w_lp - w_hp);
        ripple = w_lp - w_hp + tone_v * $sin(2.0 * 3.14159265358979 * tone_hz * (t - ripple_s));
        v = (t >= ripple_s ? ripple : 0.0) + (t >= step_s ? step_v : 0.0);
        // the split: the gates follow vdd above fp; P0 below it
        split_lp = split_lp + a_split * (v - split_lp);
        ring_y = p0 * split_lp + (pa + pb * code) * (v - split_lp);
        // the loop, and its own noise through the same loop
        x  = x + T * ring_y - kp * x - ki * xi;
        xi = xi + x;
        nx = nx + T * noise_w * ($dist_normal(seed_n, 0, 1000000) / 1.0e6) - kp * nx - ki * ni;
        ni = ni + nx;
        bb = (x + nx + flop_s * ($dist_normal(seed_n, 0, 1000000) / 1.0e6)) > 0.0;
        // the sense: vdd against its own average, its input noise
        sense_lp = sense_lp + a_sense * (v - sense_lp);
        sense = (v - sense_lp + sense_n * ($dist_normal(seed_s, 0, 1000000) / 1.0e6)) > 0.0;
        n = n + 1;
        if (code !== code_prev) $fwrite(fd, "%0d %0d\n", n, code);
        code_prev = code;
        if (n >= cycles) begin
            $fwrite(fd, "%0d %0d\n", n, code);
            $fclose(fd);
            $display("end %0d %0d", n, code);
            $finish;
        end
    end

    initial begin
        n = 0;
        code_prev = 5'bx;
    end
endmodule
