// Offset calibration sequencer

`timescale 1ns / 1ps

module gf_cal #(
    parameter int A = 16,
    parameter int K = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       trim_load,
    input  logic [6:0] trim_in,
    input  logic       sense,
    output logic [6:0] trim,
    output logic       half,
    output logic       fb_en,
    output logic       short_en,
    output logic       az,
    output logic       sense_en,
    output logic       cal_done
);

    localparam int COUNT_BITS = $clog2(A + K);
    localparam int LAST_STEP = 6;

    typedef enum logic [1:0] {
        IDLE,
        OPEN,
        DECIDE,
        CLOSE
    } state_t;

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic [2:0] step;
    logic [6:0] code;
    logic loop_open;
    logic refresh;
    logic busy;

    logic cal_low_meta, cal_low, armed;
    logic start;
    logic enable, enable_latched, gated_clk;

    // Synchronise cal on the free clock
    // The chain carries cal inverted, so that its reset value reads as "not
    // seen low" with reset-only flops. A calibration then needs cal to be
    // seen low after reset, or after the last calibration, and to rise
    // again. A cal held high through reset or raised during a calibration
    // starts nothing.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_low_meta <= 1'b0;
            cal_low <= 1'b0;
            armed <= 1'b0;
        end else begin
            cal_low_meta <= ~cal;
            cal_low <= cal_low_meta;
            if (busy)
                armed <= 1'b0;
            else if (cal_low)
                armed <= 1'b1;
        end
    end

    assign busy = state != IDLE;
    assign start = armed & ~cal_low & ~busy;

    // Gate the clock
    // The gate stays open during reset, so a running clock also clears the
    // sequencer where a simulator misses the first edge of rst_n.
    assign enable = start | busy | ~rst_n;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;

    // Step through the decisions
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            step <= '0;
            loop_open <= 1'b0;
            refresh <= 1'b0;
            short_en <= 1'b0;
            az <= 1'b0;
            sense_en <= 1'b0;
            half <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            case (state)
                // Open the loop and power the sense inverter a clock ahead of
                // the short and the auto-zero, which would otherwise tie out
                // to the output of an unpowered inverter.
                IDLE: begin
                    if (start) begin
                        loop_open <= 1'b1;
                        refresh <= trim_load;
                        sense_en <= 1'b1;
                        cal_done <= 1'b0;
                        state <= OPEN;
                    end
                end

                // Skip to the LSB decision on a refresh
                OPEN: begin
                    short_en <= 1'b1;
                    az <= 1'b1;
                    half <= refresh;
                    count <= '0;
                    step <= refresh ? 3'(LAST_STEP) : '0;
                    state <= DECIDE;
                end

                DECIDE: begin
                    if (count == COUNT_BITS'(A - 1)) begin
                        az <= 1'b0;
                        count <= count + 1'b1;
                    end else if (count == COUNT_BITS'(A + K - 1)) begin
                        count <= '0;
                        if (step == 3'(LAST_STEP)) begin
                            short_en <= 1'b0;
                            sense_en <= 1'b0;
                            half <= 1'b0;
                            state <= CLOSE;
                        end else begin
                            az <= 1'b1;
                            half <= 1'b1;
                            step <= step + 1'b1;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                CLOSE: begin
                    loop_open <= 1'b0;
                    cal_done <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Decide and set the next trial bit
    // out rising at code 0 means the part needs a positive code, which
    // shortens both up pulses, so the sign bit takes the inverse of sense.
    // sense reaches exactly one flop of the code at each decision, and the
    // kept bit is read again only one decision later, so a sample taken as
    // out crosses the trip point has A + K cycles to resolve.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0;
        end else if (state == IDLE && start) begin
            // Refresh a stored code at power-up with the LSB decision alone
            // (A + K + 3 cycles). The sign is kept, so only bit 0 can change.
            if (trim_load)
                code <= {trim_in[6:1], 1'b1};
            else
                code <= '0;
        end else if (state == DECIDE && count == COUNT_BITS'(A + K - 1)) begin
            if (step == 3'd0) begin
                code[6] <= ~sense;
                code[5] <= 1'b1;
            end else begin
                code[3'(LAST_STEP) - step] <= sense != code[6];
                if (step != 3'(LAST_STEP))
                    code[3'(LAST_STEP - 1) - step] <= 1'b1;
            end
        end
    end

    // Drive the outputs
    assign fb_en = ~loop_open;
    assign trim = (trim_load && !busy) ? trim_in : code;

endmodule
