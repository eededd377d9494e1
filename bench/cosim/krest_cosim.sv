`timescale 1ps/1ps
// d_cosim wrapper of the KREST logic
module krest_cosim #(
    parameter int N_WORD = 24,      // integer word
    parameter int F_WORD = 0,       // fractional word
    parameter int BAND   = 0,       // [3:0] band, [4] override
    parameter int G_WORD = 26400,   // DTC codes per period, 9.7
    parameter int TRIM   = 32,      // pump trim, offset binary
    parameter int MU     = 1,       // gear 0 step as a right shift
    parameter int GEAR   = 3,       // [1:0] gear, [2] freeze
    parameter int CTRL   = 6,       // [0] run [1] resume [2] park
    parameter int WAIT   = 4,       // cycles after reset release before the first write
    parameter int SSC    = 0,       // spread-spectrum code, written before CTRL
    parameter int LOCK   = 0        // 1: the lock detector's flag held high
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bb,
    input  logic       div,
    input  logic       sense,
    output logic [3:0] p,
    output logic [8:0] d,
    output logic [3:0] b,
    output logic [5:0] trim,
    output logic [4:0] sc,
    output logic       preset,
    output logic       bfast,
    output logic       hold,
    output logic       lock,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       out
);
    logic [3:0]  addr;
    logic [15:0] wdata;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] rdata;
    /* verilator lint_on UNUSEDSIGNAL */
    logic        we;

    krest_logic u_logic (
        .clk, .rst_n, .addr, .wdata, .we, .rdata, .bb, .div, .sense,
        .p, .d, .b, .trim, .sc, .preset, .bfast, .hold, .lock, .cal_done, .cal_fail, .out
    );

    // register script, {addr, wdata}
    // d_cosim brings out no register port, so the bench's words are written after reset,
    // MU and GEAR only when they differ from reset. A bench that needs them in place before
    // its reference starts clocks clk with a burst of fast edges of its own first.
    localparam bit WRITE_MU   = (MU != 1);
    localparam bit WRITE_GEAR = (GEAR != 3);
    localparam bit WRITE_SSC  = (SSC != 0);
    localparam int NW = 6 + int'(WRITE_MU) + int'(WRITE_GEAR) + int'(WRITE_SSC);
    logic [19:0] script [NW];
    assign script[0] = {4'h0, 16'(N_WORD)};
    assign script[1] = {4'h1, 16'(F_WORD)};
    assign script[2] = {4'h2, 16'(BAND)};
    assign script[3] = {4'h3, 16'(G_WORD)};
    assign script[4] = {4'h4, 16'(TRIM)};
    generate
        if (WRITE_MU) begin : g_mu
            assign script[5] = {4'h5, 16'(MU)};
        end
        if (WRITE_GEAR) begin : g_gear
            assign script[5 + int'(WRITE_MU)] = {4'h6, 16'(GEAR)};
        end
        if (WRITE_SSC) begin : g_ssc
            assign script[NW - 2] = {4'h9, 16'(SSC)};
        end
    endgenerate

    // lock preset
    // A bench that starts in lock with the spread running holds the lock detector's flag, so
    // that the ramp's go (lock and cal_done) comes at resume and not after a 256-cycle window.
    generate
        if (LOCK != 0) begin : g_lock
            initial force u_logic.u_lock_det.lock = 1'b1;
        end
    endgenerate
    assign script[NW - 1] = {4'h7, 16'(CTRL)};

    // one word a cycle, presented on the falling edge
    int step;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step  <= 0;
            we    <= 1'b0;
            addr  <= 4'h0;
            wdata <= 16'h0;
        end else begin
            step <= (step < WAIT + NW) ? step + 1 : step;
            if (step >= WAIT && step < WAIT + NW) begin
                we <= 1'b1;
                {addr, wdata} <= script[step - WAIT];
            end else begin
                we <= 1'b0;
            end
        end
    end
endmodule
