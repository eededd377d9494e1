`timescale 1ps/1ps
// DTC gain calibration, sign-LMS
module lms (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,         // drop converged and fail
    input  logic        start,         // calibrate from gear 0
    input  logic        run,           // update g this cycle
    input  logic        tracking,      // locked operation
    input  logic        freeze,        // g held
    input  logic        load,
    input  logic [15:0] load_g,
    input  logic [1:0]  load_gear,
    input  logic [15:0] r,             // accumulator residue
    input  logic [15:0] f,             // fractional word in use
    input  logic        ssc,           // SSC ramp running: sign about 1/2
    input  logic        bb,            // 1: div rose before dref
    input  logic [3:0]  mu,            // gear 0 step: 128 >> mu
    input  logic        scale,         // g = g * word_from / word_to
    input  logic [20:0] word_from,
    input  logic [20:0] word_to,
    output logic [15:0] g,             // DTC codes per VCO period, 9.7
    output logic [1:0]  gear,
    output logic        converged,
    output logic        fail,
    output logic        scaled
);
    localparam logic [16:0] G_MAX     = 17'd65408;  // 511 codes, the DTC's last
    localparam logic [1:0]  REVERSALS = 2'd2;       // direction changes that end the last gear

    // residue of the bb in hand
    // bb is sampled on the falling edge after the dref edge whose code came from the residue
    // two cycles back, so the residue is delayed twice to meet it.
    logic [15:0] r_late, r_pair;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {r_pair, r_late} <= '0;
        else        {r_pair, r_late} <= {r_late, r};
    end

    // residue sign about the pattern's mean
    // The residues of F step by F's lowest set bit, so their mean lies half a step below 1/2;
    // the sign is taken about it so that a steady bb does not push g. The swept word of SSC
    // follows no such pattern: its sign is taken about 1/2.
    logic [15:0] f_step;
    logic        r_high, raise;
    assign f_step = f & (~f + 16'd1);
    assign r_high = (r_pair >= 16'd32768 - (ssc ? 16'd0 : (f_step >> 1)));
    // g too small leaves an error that rises with r
    assign raise  = (bb == r_high);

    // step of this gear
    logic [4:0]  shift;
    logic [15:0] step;
    logic [16:0] g_up, g_down;
    // locked operation tracks with an eighth of the gear's step
    assign shift  = {1'b0, mu} + {3'd0, gear} + (tracking ? 5'd3 : 5'd0);
    assign step   = (shift > 5'd7) ? 16'd1 : (16'd128 >> shift);
    assign g_up   = {1'b0, g} + {1'b0, step};
    assign g_down = {1'b0, g} - {1'b0, step};

    // direction of each block of updates, for the gear shift
    // A block spans whole residue patterns (16 cycles in gears 0 and 1, 32 in gears 2 and 3),
    // so that a steady bb adds nothing to its sum.
    logic [4:0]        block;
    logic              block_end;
    logic signed [6:0] block_sum, sum_next;
    logic              have_dir, last_dir, block_up;
    logic              seen_low, seen_high, informed;
    logic [1:0]        reversals;
    assign sum_next = raise ? block_sum + 7'sd1 : block_sum - 7'sd1;
    assign block_up = (sum_next > 7'sd0);
    assign block_end = (block[3:0] == 4'd15) && (!gear[1] || block[4]);
    // a block in which bb never changed says nothing about g (an offset not yet trimmed)
    assign informed  = (seen_low || !bb) && (seen_high || bb);

    // period-ratio scaling: shift-and-add product, then restoring division
    logic        multiplying, dividing, overflow, goes;
    logic [5:0]  bit_index;
    logic [37:0] dividend, addend;
    logic [20:0] remainder;
    logic [21:0] trial;
    logic [16:0] quotient, quotient_final;
    assign trial          = {remainder, dividend[bit_index]};
    assign goes           = (trial >= {1'b0, word_to});
    assign quotient_final = quotient | {16'd0, goes};

    logic busy, update;
    assign busy   = multiplying || dividing;
    assign update = run && !freeze && !fail && !start && !load && !clear && !busy;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            g           <= 16'd26400;
            gear        <= 2'd3;
            converged   <= 1'b0;
            fail        <= 1'b0;
            scaled      <= 1'b0;
            block       <= '0;
            block_sum   <= '0;
            have_dir    <= 1'b0;
            last_dir    <= 1'b0;
            seen_low    <= 1'b0;
            seen_high   <= 1'b0;
            reversals   <= '0;
            multiplying <= 1'b0;
            dividing    <= 1'b0;
            overflow    <= 1'b0;
            bit_index   <= '0;
            dividend    <= '0;
            addend      <= '0;
            remainder   <= '0;
            quotient    <= '0;
        end else begin
            scaled <= 1'b0;

            // restart
            if (load) begin
                g    <= load_g;
                gear <= load_gear;
            end
            if (start) gear <= 2'd0;
            if (clear || start || load) begin
                converged   <= 1'b0;
                fail        <= 1'b0;
                block       <= '0;
                block_sum   <= '0;
                have_dir    <= 1'b0;
                seen_low    <= 1'b0;
                seen_high   <= 1'b0;
                reversals   <= '0;
                multiplying <= 1'b0;
                dividing    <= 1'b0;
            end

            // sign-LMS update, saturating at the DTC's range
            if (update) begin
                if (raise && g_up > G_MAX) begin
                    g    <= G_MAX[15:0];
                    fail <= 1'b1;
                end else if (!raise && g_down[16]) begin
                    g    <= '0;
                    fail <= 1'b1;
                end else begin
                    g <= raise ? g_up[15:0] : g_down[15:0];
                end
            end

            // gear shift at a change of direction, converged after REVERSALS in the last gear
            if (update) begin
                block <= block_end ? 5'd0 : block + 5'd1;
                if (!block_end) begin
                    block_sum <= sum_next;
                    seen_low  <= seen_low || !bb;
                    seen_high <= seen_high || bb;
                end else begin
                    block_sum <= '0;
                    seen_low  <= 1'b0;
                    seen_high <= 1'b0;
                    if (informed && sum_next != 7'sd0) begin
                        have_dir <= 1'b1;
                        last_dir <= block_up;
                    end
                    // A block that sums to zero is a reversal too: a noise-free loop can
                    // settle into g stepping up and down on alternate cycles.
                    if (informed && (sum_next == 7'sd0 || (have_dir && last_dir != block_up)))
                    begin
                        if (gear != 2'd3 || reversals == REVERSALS - 2'd1) begin
                            reversals <= '0;
                            have_dir  <= 1'b0;
                            if (gear == 2'd3) converged <= 1'b1;
                            else              gear <= gear + 2'd1;
                        end else begin
                            reversals <= reversals + 2'd1;
                        end
                    end
                end
            end

            // g * word_from / word_to, rounded
            if (scale && !busy && !clear && !start && !load) begin
                multiplying <= 1'b1;
                bit_index   <= 6'd0;
                dividend    <= 38'(word_to >> 1);
                addend      <= 38'(word_from);
                remainder   <= '0;
                quotient    <= '0;
                overflow    <= 1'b0;
            end else if (multiplying && !clear && !start && !load) begin
                if (g[bit_index[3:0]]) dividend <= dividend + addend;
                addend <= addend << 1;
                if (bit_index == 6'd15) begin
                    multiplying <= 1'b0;
                    dividing    <= 1'b1;
                    bit_index   <= 6'd37;
                end else begin
                    bit_index <= bit_index + 6'd1;
                end
            end else if (dividing && !clear && !start && !load) begin
                remainder <= goes ? 21'(trial - {1'b0, word_to}) : trial[20:0];
                if (goes && bit_index > 6'd16) overflow <= 1'b1;
                if (goes && bit_index < 6'd17) quotient[bit_index[4:0]] <= 1'b1;
                if (bit_index == 6'd0) begin
                    dividing <= 1'b0;
                    scaled   <= 1'b1;
                    if (overflow || quotient_final > G_MAX) begin
                        g    <= G_MAX[15:0];
                        fail <= 1'b1;
                    end else begin
                        g <= quotient_final[15:0];
                    end
                end else begin
                    bit_index <= bit_index - 6'd1;
                end
            end
        end
    end
endmodule
