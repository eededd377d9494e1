`timescale 1ps/1ps
// Ring band search
module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        active,        // low: any search in progress stops
    input  logic        override,      // keep the live band
    input  logic        step_up,       // acquire timeout, ring too fast
    input  logic        step_down,     // acquire timeout, ring too slow
    input  logic        load,
    input  logic [3:0]  load_band,
    input  logic [11:0] count,         // div edges, clk domain
    output logic [3:0]  band,          // 0 fastest
    output logic        done
);
    localparam logic [7:0] SETTLE = 8'd7;          // cycles after a band change, less one
    localparam logic [7:0] TRIAL  = 8'd63;         // trial count window, less one
    localparam logic [7:0] PAIR   = 8'd255;        // bracketing count window, less one

    typedef enum logic [2:0] {
        IDLE, TRIAL_SETTLE, TRIAL_COUNT, PAIR_SETTLE, PAIR_COUNT
    } phase_t;

    phase_t      phase;
    logic [7:0]  timer;
    logic [3:0]  code, probe;
    logic        upper;                 // counting code + 1
    logic        second;                // counting the other bracketing band
    logic [11:0] first, edges, kept, lower_edges, upper_edges;
    logic [12:0] lower_miss, upper_miss;

    assign edges = count - first;

    // distance of each bracketing count from 256
    always_comb begin
        lower_edges = upper ? kept : edges;
        upper_edges = upper ? edges : kept;
        lower_miss = (lower_edges >= 12'd256) ? {1'b0, lower_edges - 12'd256}
                                              : {1'b0, 12'd256 - lower_edges};
        upper_miss = (upper_edges >= 12'd256) ? {1'b0, upper_edges - 12'd256}
                                              : {1'b0, 12'd256 - upper_edges};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            timer       <= '0;
            code        <= '0;
            probe       <= '0;
            upper       <= 1'b0;
            second      <= 1'b0;
            first       <= '0;
            kept        <= '0;
            band        <= '0;
            done        <= 1'b0;
        end else if (!active || phase == IDLE) begin
            phase <= IDLE;
            done  <= 1'b0;
            timer <= '0;
            if (load) band <= load_band;
            else if (step_up && band != 4'd15) band <= band + 4'd1;
            else if (step_down && band != 4'd0) band <= band - 4'd1;
            if (active && start) begin
                if (override) begin
                    done <= 1'b1;
                end else begin
                    code  <= 4'd0;
                    probe <= 4'd8;
                    band  <= 4'd8;
                    phase <= TRIAL_SETTLE;
                end
            end
        end else begin
            done  <= 1'b0;
            timer <= timer + 8'd1;
            case (phase)
                // binary search over 64 cycles a step
                TRIAL_SETTLE: if (timer == SETTLE) begin
                    first <= count;
                    timer <= '0;
                    phase <= TRIAL_COUNT;
                end

                TRIAL_COUNT: if (timer == TRIAL) begin
                    // ring at least as fast as the target: keep the slower band's bit
                    code  <= (edges >= 12'd64) ? (code | probe) : code;
                    probe <= probe >> 1;
                    if (probe == 4'd1) begin
                        // this band brackets the result either way: its count runs on to 256
                        upper  <= (edges < 12'd64);
                        second <= 1'b0;
                        phase  <= PAIR_COUNT;
                    end else begin
                        band  <= ((edges >= 12'd64) ? (code | probe) : code) | (probe >> 1);
                        timer <= '0;
                        phase <= TRIAL_SETTLE;
                    end
                end

                // both bracketing bands over 256 cycles, the nearer kept
                PAIR_SETTLE: if (timer == SETTLE) begin
                    first <= count;
                    timer <= '0;
                    phase <= PAIR_COUNT;
                end

                PAIR_COUNT: if (timer == PAIR) begin
                    timer <= '0;
                    if (!second) begin
                        kept <= edges;
                        if (!upper && code == 4'd15) begin
                            done  <= 1'b1;
                            phase <= IDLE;
                        end else begin
                            band   <= upper ? code : code + 4'd1;
                            upper  <= !upper;
                            second <= 1'b1;
                            phase  <= PAIR_SETTLE;
                        end
                    end else begin
                        band  <= (upper_miss < lower_miss) ? code + 4'd1 : code;
                        done  <= 1'b1;
                        phase <= IDLE;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end
endmodule
