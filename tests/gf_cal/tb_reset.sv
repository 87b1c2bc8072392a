// Reset test of gf_cal

`timescale 1ns / 1ps

module tb_reset;

    localparam real PERIOD = 1176.0;
    localparam real RELEASE = 6000.0;
    localparam real STOP = RELEASE + 80 * PERIOD;
    localparam int TRIMS = 5;

    function automatic logic [6:0] trim_value(int index);
        case (index)
            0: return 7'h00;
            1: return 7'h01;
            2: return 7'h2a;
            3: return 7'h55;
            default: return 7'h7f;
        endcase
    endfunction

    // Clock modes: stopped low, stopped high, running, and stopped low
    // through reset then running, as when the limit cycle starts late
    localparam int MODES = 4;
    localparam int CASES = 2 * 2 * 2 * TRIMS * MODES;

    logic rst_n;
    logic running;
    logic free_clk = 1'b0;
    logic checking = 1'b0;
    int errors = 0;
    int checks = 0;

    always #(PERIOD / 2) free_clk = ~free_clk;

    for (genvar index = 0; index < CASES; index++) begin : gen_case
        localparam int MODE = index % MODES;
        localparam int TRIM = (index / MODES) % TRIMS;
        localparam logic [6:0] TRIM_VALUE = trim_value(TRIM);
        localparam logic SENSE = (index / (MODES * TRIMS)) % 2;
        localparam logic LOAD = (index / (MODES * TRIMS * 2)) % 2;
        localparam logic CAL = (index / (MODES * TRIMS * 4)) % 2;

        logic clk;
        logic [6:0] trim;
        logic half, fb_en, short_en, az, sense_en, cal_done;
        logic [6:0] expected_trim;

        always_comb begin
            case (MODE)
                0: clk = 1'b0;
                1: clk = 1'b1;
                2: clk = free_clk;
                default: clk = running ? free_clk : 1'b0;
            endcase
        end

        gf_cal dut (
            .clk(clk), .rst_n(rst_n), .cal(CAL), .trim_load(LOAD),
            .trim_in(TRIM_VALUE), .sense(SENSE),
            .trim(trim), .half(half), .fb_en(fb_en), .short_en(short_en),
            .az(az), .sense_en(sense_en), .cal_done(cal_done)
        );

        assign expected_trim = LOAD ? TRIM_VALUE : 7'h00;

        always @(posedge free_clk or negedge free_clk) begin
            if (checking) begin
                checks++;
                if ((^{trim, half, fb_en, short_en, az, sense_en, cal_done}) === 1'bx) begin
                    errors++;
                    if (errors <= 20)
                        $display("FAIL %0t: case cal=%0d trim_load=%0d sense=%0d trim_in=%h clock mode %0d: unknown output trim=%b half=%b fb_en=%b short_en=%b az=%b sense_en=%b cal_done=%b",
                                 $time, CAL, LOAD, SENSE, TRIM_VALUE, MODE,
                                 trim, half, fb_en, short_en, az, sense_en, cal_done);
                end else if (trim !== expected_trim || fb_en !== 1'b1 || short_en !== 1'b0
                             || az !== 1'b0 || sense_en !== 1'b0 || half !== 1'b0 || cal_done !== 1'b0) begin
                    errors++;
                    if (errors <= 20)
                        $display("FAIL %0t: case cal=%0d trim_load=%0d sense=%0d trim_in=%h clock mode %0d: not the reset state, trim=%h fb_en=%b short_en=%b az=%b sense_en=%b half=%b cal_done=%b",
                                 $time, CAL, LOAD, SENSE, TRIM_VALUE, MODE,
                                 trim, fb_en, short_en, az, sense_en, half, cal_done);
                end
            end
        end
    end

    initial begin
        $timeformat(-9, 0, " ns", 0);
        running = 1'b0;

        // Assert reset after a moment of unknown state
        #1 rst_n = 1'b0;
        $display("reset test: %0d cases, reset asserted", CASES);
        #(PERIOD / 4) checking = 1'b1;

        #(RELEASE - PERIOD / 4 - 1);
        $display("reset test: %0d checks during reset, %0d errors", checks, errors);

        // Release reset between clock edges
        rst_n = 1'b1;
        running = 1'b1;
        $display("reset test: reset released at %0t", $time);

        #(STOP - RELEASE);
        $display("reset test: %0d checks in all, %0d errors", checks, errors);
        if (errors == 0)
            $display("PASS reset test");
        else
            $display("FAIL reset test, %0d errors", errors);
        $finish;
    end

endmodule
