`timescale 1ps/1ps
// KREST supply calibration
module supply_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sense,      // 1: vdd above its own average
    input  logic       bb,         // 1: div rose before dref
    input  logic       run,        // locked operation after cal_done
    input  logic       enable,
    input  logic [1:0] blk,        // block of 2^(10 + 2 blk) cycles
    input  logic [4:0] thr,        // step threshold
    input  logic       load,       // code written while disabled
    input  logic [4:0] load_code,
    output logic [4:0] code
);
    localparam logic [4:0] RESET_CODE = 5'd14;
    localparam int         WARM       = 8192;   // filters settled: twice the replica's time constant

    // regressor: sense through the gate filter's replica high-pass (2^-12: 9.7 kHz)
    logic signed [15:0] s_in;
    logic signed [27:0] rep_lp;                  // 2^12 x the low-pass
    logic signed [16:0] rep_hp;
    assign s_in   = sense ? 16'sd16384 : -16'sd16384;
    assign rep_hp = 17'(s_in) - 17'(rep_lp >>> 12);

    // the loop's E(s)/s: x' = u - x/16 - i/256, i' = x (about 4 MHz, 60 degrees)
    logic signed [25:0] ex, ei;

    // regressor and bb through the same high-pass (2^-10: 39 kHz)
    logic signed [19:0] ex_s;
    logic signed [29:0] reg_lp;                  // 2^10 x the low-pass
    logic signed [20:0] reg_hp;
    logic signed [8:0]  reg_q;
    assign ex_s   = 20'(ex >>> 6);
    assign reg_hp = 21'(ex_s) - 21'(reg_lp >>> 10);
    assign reg_q  = (reg_hp >  21'sd2047) ?  9'sd255 :
                    (reg_hp < -21'sd2047) ? -9'sd255 : 9'(reg_hp >>> 3);

    logic signed [8:0]  b_in;
    logic signed [18:0] bb_lp;                   // 2^10 x the low-pass
    logic signed [9:0]  bb_hp;
    assign b_in  = bb ? 9'sd128 : -9'sd128;
    assign bb_hp = 10'(b_in) - 10'(bb_lp >>> 10);

    // product, its sum and its magnitude over a block: two register stages
    logic signed [8:0]  reg_r;
    logic signed [7:0]  bb_r;
    logic signed [16:0] prod, prod_r;
    logic        [16:0] prod_mag, mag_r;
    assign prod     = 17'(reg_r) * 17'(bb_r);
    assign prod_mag = prod[16] ? 17'(-prod) : 17'(prod);

    logic signed [33:0] acc;
    logic        [33:0] mag, acc_mag;
    logic        [16:0] n, ones;
    logic        [13:0] warm;
    assign acc_mag = acc[33] ? 34'(-acc) : 34'(acc);

    // block ends: the block length, and a quarter of it for a large sum
    logic [16:0] len, quarter;
    logic [3:0]  root;                           // log2 of the square root of the block
    assign len     = 17'd1 << (10 + 2 * blk);
    assign quarter = len >> 2;
    assign root    = 4'd5 + 4'(blk);

    logic        at_end, at_quarter, two_sided, past, past_early, step, acc_neg;
    logic [41:0] lhs, rhs;
    assign at_end     = (n == len - 17'd1);
    assign at_quarter = (n == quarter - 17'd1);
    assign two_sided  = (ones + 17'(sense)) >= ((n + 17'd1) >> 3) &&
                        (ones + 17'(sense)) <= (((n + 17'd1) >> 3) * 17'd7);
    assign past       = lhs >= rhs;
    assign past_early = lhs >= (rhs << 1);       // the same odds at a quarter block
    assign step       = two_sided && ((at_end && past) || (at_quarter && past_early));

    logic active;
    assign active = run && enable && warm == WARM[13:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rep_lp <= '0;
            ex     <= '0;
            ei     <= '0;
            reg_lp <= '0;
            bb_lp  <= '0;
            warm   <= '0;
        end else if (!run || !enable) begin
            rep_lp <= '0;
            ex     <= '0;
            ei     <= '0;
            reg_lp <= '0;
            bb_lp  <= '0;
            warm   <= '0;
        end else begin
            rep_lp <= rep_lp + 28'(rep_hp);
            ex     <= ex + 26'(rep_hp) - (ex >>> 4) - (ei >>> 8);
            ei     <= ei + ex;
            reg_lp <= reg_lp + 30'(reg_hp);
            bb_lp  <= bb_lp + 19'(bb_hp);
            if (warm != WARM[13:0]) warm <= warm + 14'd1;
        end
    end

    // the comparison's two sides, a cycle behind the sums
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_r   <= '0;
            bb_r    <= '0;
            prod_r  <= '0;
            mag_r   <= '0;
            lhs     <= '0;
            rhs     <= '0;
            acc_neg <= 1'b0;
        end else begin
            reg_r   <= reg_q;
            bb_r    <= 8'(bb_hp >>> 2);
            prod_r  <= prod;
            mag_r   <= prod_mag;
            lhs     <= 42'(acc_mag) << root;
            rhs     <= (thr[0] ? 42'(mag)      : 42'd0) + (thr[1] ? 42'(mag) << 1 : 42'd0) +
                       (thr[2] ? 42'(mag) << 2 : 42'd0) + (thr[3] ? 42'(mag) << 3 : 42'd0) +
                       (thr[4] ? 42'(mag) << 4 : 42'd0);
            acc_neg <= acc[33];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc  <= '0;
            mag  <= '0;
            n    <= '0;
            ones <= '0;
            code <= RESET_CODE;
        end else if (!active) begin
            acc  <= '0;
            mag  <= '0;
            n    <= '0;
            ones <= '0;
            if (load && !enable) code <= load_code;
        end else if (at_end || step) begin
            acc  <= '0;
            mag  <= '0;
            n    <= '0;
            ones <= '0;
            // a positive correlation: the ring still speeds up with vdd, so less split
            if (step && !acc_neg && code != 5'd0)  code <= code - 5'd1;
            if (step &&  acc_neg && code != 5'd31) code <= code + 5'd1;
        end else begin
            acc  <= acc + 34'(prod_r);
            mag  <= mag + 34'(mag_r);
            n    <= n + 17'd1;
            ones <= ones + 17'(sense);
        end
    end
endmodule
