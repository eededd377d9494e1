`timescale 1ps/1ps
// KREST register block
module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    // live values and status, read back
    input  logic [3:0]  band_live,
    input  logic [15:0] g_live,
    input  logic [5:0]  trim_live,
    input  logic [1:0]  gear_live,
    input  logic        lock,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        hold,
    input  logic        bfast,
    input  logic        preset,
    input  logic [3:0]  state,
    input  logic        ssc_on,
    input  logic        ssc_refused,
    input  logic [4:0]  sc_live,
    // fields
    output logic [4:0]  n,
    output logic [15:0] f,
    output logic        band_override,
    output logic [3:0]  mu,
    output logic        freeze,
    output logic        park,
    output logic [3:0]  band,
    output logic [15:0] g,
    output logic [5:0]  trim,
    output logic [1:0]  gear,
    output logic [1:0]  ssc,
    output logic        scal_enable,
    output logic [1:0]  scal_blk,
    output logic [4:0]  scal_thr,
    output logic [4:0]  sc,
    // one-cycle strobes, the cycle after the write
    output logic        band_written,
    output logic        g_written,
    output logic        trim_written,
    output logic        gear_written,
    output logic        ssc_written,
    output logic        scal_written,  // a code written with enable 0
    output logic        new_word,
    output logic        cold_start,
    output logic        resume_start,
    output logic        stop
);
    localparam logic [3:0] A_N = 4'h0, A_F = 4'h1, A_BAND = 4'h2, A_G = 4'h3,
                           A_TRIM = 4'h4, A_MU = 4'h5, A_GEAR = 4'h6, A_CTRL = 4'h7,
                           A_STATUS = 4'h8, A_SSC = 4'h9, A_SCAL = 4'hA;

    logic run, resume;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n             <= 5'd24;
            f             <= 16'd16384;
            band          <= 4'd0;
            band_override <= 1'b0;
            g             <= 16'd26400;
            trim          <= 6'd32;
            mu            <= 4'd1;
            gear          <= 2'd3;
            ssc           <= 2'd0;
            scal_enable   <= 1'b1;
            scal_blk      <= 2'd1;
            scal_thr      <= 5'd16;
            sc            <= 5'd14;
            freeze        <= 1'b0;
            run           <= 1'b1;
            resume        <= 1'b0;
            park          <= 1'b0;
            band_written  <= 1'b0;
            g_written     <= 1'b0;
            trim_written  <= 1'b0;
            gear_written  <= 1'b0;
            ssc_written   <= 1'b0;
            scal_written  <= 1'b0;
            new_word      <= 1'b0;
            cold_start    <= 1'b0;
            resume_start  <= 1'b0;
            stop          <= 1'b0;
        end else begin
            band_written <= we && addr == A_BAND;
            g_written    <= we && addr == A_G;
            trim_written <= we && addr == A_TRIM;
            gear_written <= we && addr == A_GEAR;
            ssc_written  <= we && addr == A_SSC;
            scal_written <= we && addr == A_SCAL && !wdata[0];
            new_word     <= we && (addr == A_N || addr == A_F);
            // CTRL acts on a rising run or resume; clearing both stops the loop
            cold_start   <= we && addr == A_CTRL && wdata[0] && !run && !wdata[1];
            resume_start <= we && addr == A_CTRL && wdata[1] && !resume;
            stop         <= we && addr == A_CTRL && !wdata[0] && !wdata[1];
            if (we) begin
                case (addr)
                    A_N:    n <= wdata[4:0];
                    A_F:    f <= wdata;
                    A_BAND: {band_override, band} <= wdata[4:0];
                    A_G:    g <= wdata;
                    A_TRIM: trim <= wdata[5:0];
                    A_MU:   mu <= wdata[3:0];
                    A_GEAR: {freeze, gear} <= wdata[2:0];
                    A_CTRL: {park, resume, run} <= wdata[2:0];
                    A_SSC:  ssc <= wdata[1:0];
                    A_SCAL: {sc, scal_thr, scal_blk, scal_enable} <= wdata[12:0];
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (addr)
            A_N:      rdata = {11'd0, n};
            A_F:      rdata = f;
            A_BAND:   rdata = {11'd0, band_override, band_live};
            A_G:      rdata = g_live;
            A_TRIM:   rdata = {10'd0, trim_live};
            A_MU:     rdata = {12'd0, mu};
            A_GEAR:   rdata = {13'd0, freeze, gear_live};
            A_CTRL:   rdata = {13'd0, park, resume, run};
            A_STATUS: rdata = {4'd0, state, ssc_refused, ssc_on, preset, bfast, hold, cal_fail,
                               cal_done, lock};
            A_SSC:    rdata = {14'd0, ssc};
            A_SCAL:   rdata = {3'd0, sc_live, scal_thr, scal_blk, scal_enable};
            default:  rdata = 16'd0;
        endcase
    end
endmodule
