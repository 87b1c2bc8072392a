// Sequence test of gf_cal

`timescale 1ns / 1ps

module tb_sequence;

    localparam real PERIOD = 1176.0;
    localparam int A = 16;
    localparam int K = 32;
    localparam int DECISIONS = 7;
    localparam int GATED_EDGES = 3 + DECISIONS * (A + K);

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cal = 1'b0;
    logic trim_load = 1'b0;
    logic [6:0] trim_in = 7'h15;
    logic sense;
    logic [6:0] trim;
    logic half, fb_en, short_en, az, sense_en, cal_done;

    int errors = 0;

    always #(PERIOD / 2) clk = ~clk;

    gf_cal #(.A(A), .K(K)) dut (
        .clk(clk), .rst_n(rst_n), .cal(cal), .trim_load(trim_load),
        .trim_in(trim_in), .sense(sense),
        .trim(trim), .half(half), .fb_en(fb_en), .short_en(short_en),
        .az(az), .sense_en(sense_en), .cal_done(cal_done)
    );

    task automatic fail(string message);
        errors++;
        if (errors <= 30)
            $display("FAIL %0t: %s", $time, message);
    endtask

    // Model the analog side
    // The offset is in LSB. A positive code delays the rising edge of p and
    // the falling edge of n, which shortens both up pulses and pulls out
    // down, so a positive code cancels a positive offset and the residual
    // is the offset less the signed code, with half an LSB of magnitude
    // given back while half is high. out is cleared by the auto-zero and
    // integrates the residual once a clock, and sense is unknown while the
    // sense inverter is off or auto-zeroed.
    real offset = 0.0;
    real residual;
    real out_level = 0.0;
    int integrated = 0;

    function automatic real code_value(logic [6:0] code, logic half_step);
        real magnitude;
        magnitude = real'(code[5:0]) - (half_step ? 0.5 : 0.0);
        return code[6] ? -magnitude : magnitude;
    endfunction

    always @* residual = offset - code_value(trim, half);

    function automatic int trim_number(logic [6:0] code);
        return code[6] ? -int'(code[5:0]) : int'(code[5:0]);
    endfunction

    always @(posedge clk) begin
        if (!short_en || az) begin
            out_level <= 0.0;
            integrated <= 0;
        end else begin
            out_level <= out_level + residual;
            integrated <= integrated + 1;
        end
    end

    always @* begin
        if (!sense_en || az || integrated == 0)
            sense = 1'bx;
        else
            sense = out_level > 0.0;
    end

    // Watch the sequence on every clock edge
    int decisions = 0;
    int az_cycles = 0;
    int integration_cycles = 0;
    int gated_edges = 0;
    int both_open_edges = 0;
    logic loaded_run = 1'b0;
    logic [6:0] held_trim;
    logic held_half;

    always @(posedge dut.gated_clk) gated_edges++;

    always @(posedge clk) begin
        if (az && !sense_en)
            fail("az high with the sense inverter off");
        if (half && !short_en)
            fail("half high outside a decision");
        if (short_en && !fb_en && !az && integration_cycles == 0) begin
            held_trim = trim;
            held_half = half;
        end
        if (short_en && !az && (trim !== held_trim || half !== held_half))
            fail($sformatf("code moved during the integration, trim=%h half=%b", trim, half));
        if (!fb_en && !short_en)
            both_open_edges++;
        if (az) begin
            az_cycles++;
        end else if (short_en) begin
            if (az_cycles != 0 && az_cycles != A)
                fail($sformatf("auto-zero of %0d cycles", az_cycles));
            az_cycles = 0;
            integration_cycles++;
            if (integration_cycles == K) begin
                decisions++;
                if (half !== (decisions > 1 || loaded_run))
                    fail($sformatf("half=%b in decision %0d", half, decisions));
                integration_cycles = 0;
            end
        end else if (integration_cycles != 0) begin
            fail($sformatf("integration of %0d cycles", integration_cycles));
            integration_cycles = 0;
        end
    end

    always @(fb_en or short_en) begin
        if (fb_en === 1'b1 && short_en === 1'b1)
            fail("feedback and short switches closed together");
    end

    // Check the end of a run, then that the clock stays gated and the code holds
    task automatic check_end(string label, int edges, int expected_edges);
        logic [6:0] held;
        int edges_before;

        if (edges != expected_edges)
            fail($sformatf("%s: %0d gated clock edges, expected %0d", label, edges, expected_edges));
        if (both_open_edges != 2)
            fail($sformatf("%s: %0d clock edges with both switches open, expected 2", label, both_open_edges));
        if (fb_en !== 1'b1 || short_en !== 1'b0 || az !== 1'b0 || sense_en !== 1'b0 || half !== 1'b0)
            fail($sformatf("%s: loop not closed after the run", label));

        edges_before = gated_edges;
        held = trim;
        repeat (40) @(posedge clk);
        if (gated_edges != edges_before)
            fail($sformatf("%s: %0d gated clock edges after cal_done", label, gated_edges - edges_before));
        if (trim !== held || cal_done !== 1'b1)
            fail($sformatf("%s: code or cal_done moved after the run", label));
    endtask

    // Run one calibration
    task automatic calibrate(real value, string label, bit disturb = 1'b0);
        int expected, result, edges_before, cycles;
        real remaining;

        offset = value;
        decisions = 0;
        both_open_edges = 0;
        edges_before = gated_edges;

        // Start the request between clock edges
        #(PERIOD * 0.37);
        cal = 1'b1;
        cycles = 0;
        #(PERIOD * 4);
        cal = 1'b0;
        cycles = 4;

        // Raise cal and trim_load during a disturbed run
        while (!cal_done && cycles < 2 * GATED_EDGES) begin
            @(posedge clk);
            cycles++;
            if (disturb && cycles == 100) begin
                #(PERIOD * 0.3);
                cal = 1'b1;
                trim_load = 1'b1;
            end
            if (disturb && cycles == 110)
                cal = 1'b0;
            if (disturb && cycles == 200)
                cal = 1'b1;
            if (disturb && cycles == 300)
                trim_load = 1'b0;
        end
        @(negedge clk);

        if (value > 63.0)
            expected = 63;
        else if (value < -63.0)
            expected = -63;
        else
            expected = $rtoi(value + (value >= 0.0 ? 0.5 : -0.5));
        result = trim_number(trim);
        remaining = value - real'(result);

        $display("sequence test: %s, offset %0.2f LSB, code %0d, residual %0.2f LSB, %0d decisions, %0d gated edges, about %0d cycles from cal",
                 label, value, result, remaining, decisions, gated_edges - edges_before, cycles);

        if (!cal_done)
            fail($sformatf("%s: cal_done not high after %0d cycles", label, cycles));
        if (value >= -63.0 && value <= 63.0) begin
            if (remaining > 0.5 || remaining < -0.5)
                fail($sformatf("%s: code %0d does not round offset %0.2f", label, result, value));
        end else if (result != expected) begin
            fail($sformatf("%s: code %0d beyond the range, expected %0d", label, result, expected));
        end
        if (decisions != DECISIONS)
            fail($sformatf("%s: %0d decisions", label, decisions));
        if (disturb)
            $display("sequence test: %s, cal raised during the run and high across its end, trim_load high during the run", label);
        check_end(label, gated_edges - edges_before, GATED_EDGES);
    endtask

    // Run one decision from a loaded code
    // A tie leaves sense low, so bit 0 takes the sign bit and the code moves
    // to the more negative of the two neighbours, as in the full search.
    task automatic decide_loaded(logic [6:0] loaded, real value, string label);
        logic [6:0] trial, cleared, expected;
        int result, edges_before, cycles;
        real remaining, error_trial, error_cleared;

        offset = value;
        decisions = 0;
        both_open_edges = 0;
        loaded_run = 1'b1;
        edges_before = gated_edges;
        trial = {loaded[6:1], 1'b1};
        cleared = {loaded[6:1], 1'b0};

        // Pick the nearer neighbour
        error_trial = value - real'(trim_number(trial));
        error_cleared = value - real'(trim_number(cleared));
        if (error_trial * error_trial < error_cleared * error_cleared)
            expected = trial;
        else if (error_cleared * error_cleared < error_trial * error_trial)
            expected = cleared;
        else
            expected = trim_number(trial) < trim_number(cleared) ? trial : cleared;

        // Load the code and start the request between clock edges
        #(PERIOD * 0.37);
        trim_in = loaded;
        trim_load = 1'b1;
        #(PERIOD * 0.5);
        cal = 1'b1;
        cycles = 0;
        #(PERIOD * 4);
        cal = 1'b0;
        cycles = 4;

        // Drop trim_load once the run has started
        repeat (2) @(posedge clk);
        cycles += 2;
        #(PERIOD * 0.3) trim_load = 1'b0;
        while (!cal_done && cycles < 2 * (3 + A + K)) begin
            @(posedge clk);
            cycles++;
        end
        @(negedge clk);
        loaded_run = 1'b0;

        result = trim_number(trim);
        remaining = value - real'(result);
        $display("sequence test: %s, loaded code %0d (trim_in %h), offset %0.2f LSB, code %0d, residual %0.2f LSB, %0d decisions, %0d gated edges, about %0d cycles from cal",
                 label, trim_number(loaded), loaded, value, result, remaining, decisions, gated_edges - edges_before, cycles);

        if (!cal_done)
            fail($sformatf("%s: cal_done not high after %0d cycles", label, cycles));
        if (decisions != 1)
            fail($sformatf("%s: %0d decisions, expected 1", label, decisions));
        if (held_trim !== trial || held_half !== 1'b1)
            fail($sformatf("%s: decision at trim=%h half=%b, expected trim=%h half=1", label, held_trim, held_half, trial));
        if (trim !== expected)
            fail($sformatf("%s: code %h, expected %h", label, trim, expected));
        check_end(label, gated_edges - edges_before, 3 + A + K);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Reset and wait without cal
        #1 rst_n = 1'b0;
        #(PERIOD * 3.3) rst_n = 1'b1;
        gated_edges = 0;
        $display("sequence test: reset released, waiting without cal");
        repeat (20) @(posedge clk);
        #(PERIOD * 0.2) trim_load = 1'b1;
        repeat (10) @(posedge clk);
        if (trim !== trim_in)
            fail("trim_in not loaded");
        #(PERIOD * 0.2) trim_load = 1'b0;
        repeat (10) @(posedge clk);
        if (gated_edges != 0 || fb_en !== 1'b1 || short_en !== 1'b0 || sense_en !== 1'b0 || cal_done !== 1'b0)
            fail("activity without cal");
        else
            $display("sequence test: no activity without cal, %0d gated edges", gated_edges);

        // Calibrate over the range
        calibrate(0.0, "zero");
        calibrate(1.0, "one LSB");
        calibrate(-1.0, "minus one LSB");
        calibrate(0.3, "below half an LSB");
        calibrate(-0.7, "between zero and minus one");
        calibrate(12.5, "tie at 12.5");
        calibrate(17.2, "positive mid-range, disturbed", 1'b1);
        cal = 1'b0;
        repeat (5) @(posedge clk);
        calibrate(-29.6, "negative mid-range");
        calibrate(40.45, "positive mid-range");
        calibrate(-45.49, "negative mid-range");
        calibrate(63.4, "positive end");
        calibrate(-63.4, "negative end");

        // Refresh loaded codes with one decision
        decide_loaded(7'h0c, 12.2, "loaded positive, rounds down");
        decide_loaded(7'h0c, 12.8, "loaded positive, rounds up");
        decide_loaded(7'h0c, 12.5, "loaded positive, tie");
        decide_loaded(7'h54, -20.3, "loaded negative, rounds towards zero");
        decide_loaded(7'h54, -20.9, "loaded negative, rounds away from zero");
        decide_loaded(7'h54, -20.5, "loaded negative, tie");
        decide_loaded(7'h00, 0.8, "loaded zero");
        decide_loaded(7'h0d, 12.2, "loaded with bit 0 set, cleared");
        decide_loaded(7'h0d, 13.3, "loaded with bit 0 set, kept");
        calibrate(-29.6, "full search after the loaded decisions");

        // Go beyond each end after a fresh reset
        #(PERIOD * 0.6) rst_n = 1'b0;
        #(PERIOD * 2) rst_n = 1'b1;
        repeat (5) @(posedge clk);
        calibrate(75.0, "beyond the positive end");
        calibrate(-90.0, "beyond the negative end");

        if (errors == 0)
            $display("PASS sequence test");
        else
            $display("FAIL sequence test, %0d errors", errors);
        $finish;
    end

endmodule
