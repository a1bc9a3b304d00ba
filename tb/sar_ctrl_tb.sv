// Controller testbench

`timescale 1ns/1ps

module sar_ctrl_tb;

    localparam real PERIOD = 62.5;
    localparam int WATCHDOG_CYCLES = 40000;

    // Calibration length at one repeat: 11 measurements of 8 cycles, one more cycle of reset for
    // the first measurement of each of the five capacitors, and one for a null that follows a
    // conversion
    localparam int STARTUP_CYCLES = 11 * 8 + 5;
    localparam int REQUESTED_CYCLES = 11 * 8 + 6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       calibrate = 1'b0;
    logic       cal_en = 1'b1;
    logic       cal_fine = 1'b0;
    logic [1:0] cal_repeat = 2'd0;
    logic [3:0] read_sel = 4'd0;
    logic       comp;
    logic       sample;
    logic       reset;
    logic [9:0] d;
    logic       dd;
    logic [4:0] cal;
    logic       fine;
    logic       latch;
    logic [9:0] data;
    logic       valid;
    logic       ready;
    logic       cal_fault;
    logic [9:0] read_data;

    int failures = 0;
    int cycles = 0;

    sar_ctrl dut (.*);

    array_model model (
        .sample(sample), .reset(reset), .d(d), .dd(dd), .cal(cal), .fine(fine),
        .latch(latch), .comp(comp)
    );

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk)
        cycles++;

    // Checks
    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    // Frame monitor
    // The monitor takes frame cycle 0 from READY rising and frame cycle 15 from VALID.
    int  frame_cycle = 0;
    bit  synced = 1'b0;
    bit  released = 1'b0;
    bit  previous_ready = 1'b0;
    bit  previous_sample = 1'b0;
    logic previous_fine = 1'b0;
    bit  saw_empty_cal = 1'b0;
    int  first_trial_cal = 0;

    always @(posedge clk) begin
        #5;
        check(latch === 1'b0, "LATCH high while the clock is high");
    end

    always @(negedge clk) begin
        #5;
        if (!rst_n) begin
            synced = 1'b0;
            previous_ready = 1'b0;
            previous_sample = 1'b0;
        end else if (released) begin
            check(!(valid && !ready), "VALID while READY is low");

            if (!previous_ready && previous_sample)
                check(ready === 1'b1, "SAMPLE high during calibration");

            if (ready && valid)
                frame_cycle = 15;
            else if (ready && !previous_ready) begin
                frame_cycle = 0;
                synced = 1'b1;
            end else
                frame_cycle = (frame_cycle + 1) % 16;

            if (!ready)
                synced = 1'b0;

            if (ready && previous_ready)
                check(fine === previous_fine, "FINE changed while READY was high");
            previous_fine = fine;

            if (synced) begin
                check(latch === (frame_cycle >= 5 && frame_cycle <= 14),
                      $sformatf("LATCH wrong in frame cycle %0d", frame_cycle));
                check(reset === (frame_cycle == 15 || frame_cycle <= 2),
                      $sformatf("RESET wrong in frame cycle %0d", frame_cycle));
                if (frame_cycle != 15)
                    check(sample === (frame_cycle <= 3),
                          $sformatf("SAMPLE wrong in frame cycle %0d", frame_cycle));
                check(dd === 1'b0, "DD high in a conversion");
                if (frame_cycle == 15 || frame_cycle <= 3)
                    check(d === 10'd0 && cal === 5'd16,
                          $sformatf("D or CAL not idle in frame cycle %0d", frame_cycle));
                if (frame_cycle == 4) begin
                    check(d === 10'b1000000000, "first trial code is not 1000000000");
                    first_trial_cal = cal;
                end
                if (frame_cycle == 5)
                    check(d === 10'b1000000000 && cal === first_trial_cal, "first trial not held to its decision");
                if (!cal_en)
                    check(cal === 5'd16, "CAL moves with CAL_EN low");
                if (cal == 5'd0)
                    saw_empty_cal = 1'b1;
            end

            previous_ready = ready;
            previous_sample = sample;
        end
    end

    // Watchdog
    initial begin
        repeat (WATCHDOG_CYCLES) @(posedge clk);
        $display("FAIL: watchdog after %0d cycles", WATCHDOG_CYCLES);
        failures++;
        $display("failures = %0d", failures);
        $finish;
    end

    // Reset and wait for READY, giving the cycles from release
    task automatic start(input logic [1:0] repeat_log, output int length);
        @(negedge clk);
        model.vin = 0.5;
        rst_n = 1'b0;
        released = 1'b0;
        cal_repeat = repeat_log;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        released = 1'b1;
        wait_ready(length);
    endtask

    task automatic wait_ready(output int length);
        int first;
        first = cycles;
        while (!ready && cycles - first < 2000)
            @(negedge clk);
        length = cycles - first;
        check(ready === 1'b1, "READY never rose");
    endtask

    // One conversion of a settled input
    task automatic convert(input real input_lsb, output int code);
        model.vin = input_lsb;
        repeat (2) begin
            @(negedge clk);
            while (!valid)
                @(negedge clk);
        end
        code = data;
    endtask

    function automatic int clamp_code(input real value);
        if (value < 0.0)
            return 0;
        if (value > 1023.0)
            return 1023;
        return $floor(value);
    endfunction

    // Readout
    task automatic read_item(input int select, output int value);
        @(negedge clk);
        read_sel = select;
        #1;
        value = (select <= 9) ? int'($signed(read_data)) : int'(read_data);
    endtask

    // Compare the calibration with the model
    task automatic check_calibration(input string name, input int repeats);
        int value;
        int offset_code;
        int base;
        real expected;
        offset_code = clamp_code(16.0 + model.offset / model.active_step());
        if (offset_code > 31)
            offset_code = 31;

        read_item(10, value);
        check(value == offset_code, $sformatf("%s: offset code %0d, expected %0d", name, value, offset_code));
        read_item(11, base);
        check(base == (offset_code == 0 ? 31 : 32 - offset_code),
              $sformatf("%s: base %0d for offset code %0d", name, base, offset_code));

        for (int k = 9; k >= 5; k--) begin
            read_item(k - 5, value);
            expected = model.term(k) / model.active_step();
            $display("  %s: e%0d reads %0.3f steps against %0.3f in the model", name, k, value / 16.0, expected);
            check(magnitude(value / 16.0 - expected) <= 0.5 + 1.0 / 32,
                  $sformatf("%s: e%0d reads %0.3f steps, expected %0.3f", name, k, value / 16.0, expected));
            read_item(k, value);
            expected = model.residue(k) / model.active_step();
            check(magnitude(value / (2.0 * repeats) - expected) <= 0.5,
                  $sformatf("%s: R%0d reads %0.3f steps, expected %0.3f", name, k, value / (2.0 * repeats), expected));
        end

        read_item(12, value);
        check(value == int'(fine), $sformatf("%s: READ_SEL 12 reads %0d with FINE at %0b", name, value, fine));
        for (int select = 13; select <= 15; select++) begin
            read_item(select, value);
            check(value == 0, $sformatf("%s: READ_SEL %0d reads %0d", name, select, value));
        end
    endtask

    // Corrected codes against the ideal converter
    real test_inputs [8] = '{0.5, 51.5, 200.3, 511.5, 512.5, 700.7, 972.5, 1010.2};

    task automatic check_codes(input string name, input int tolerance);
        int code;
        int ideal;
        foreach (test_inputs[i]) begin
            convert(test_inputs[i], code);
            ideal = clamp_code(test_inputs[i] + model.offset);
            check(code - ideal <= tolerance && ideal - code <= tolerance,
                  $sformatf("%s: input %0.1f LSB gives %0d, ideal %0d", name, test_inputs[i], code, ideal));
        end
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    int length;
    int code;
    int value;
    int first_residues [5:9];
    int first_terms [5:9];

    initial begin
        $display("case ideal array");
        model.configure(0, 0, 0, 0, 0, 0);
        start(2'd0, length);
        check(length == STARTUP_CYCLES + 1,
              $sformatf("calibration took %0d cycles, expected %0d", length, STARTUP_CYCLES + 1));
        check(cal_fault === 1'b0, "CAL_FAULT after an ideal calibration");
        for (int k = 9; k >= 5; k--) begin
            read_item(k - 5, value);
            check(value == 0, $sformatf("ideal array: e%0d reads %0d", k, value));
            read_item(k, value);
            check(value == 0, $sformatf("ideal array: D%0d reads %0d", k, value));
        end
        check_calibration("ideal array", 1);
        check_codes("ideal array", 0);

        $display("case out of range");
        convert(-10.0 / 1.171875, code);
        check(code == 0, $sformatf("input -10 mV gives %0d", code));
        convert(1210.0 / 1.171875, code);
        check(code == 1023, $sformatf("input 1.21 V gives %0d", code));

        $display("case known weight errors");
        model.configure(3, 0, 0, 1, 0, 0);
        start(2'd0, length);
        check_calibration("known errors", 1);
        check(model.term(9) > 0.9 && model.term(6) > 0.7, "model terms of the known errors");
        check_codes("known errors", 1);
        check(cal_fault === 1'b0, "CAL_FAULT with the known errors");

        // Round e9 half up in the first trial
        read_item(4, value);
        check(first_trial_cal == 16 - $floor(value / 16.0 + 0.5),
              $sformatf("first trial CAL %0d for e9 = %0.3f steps", first_trial_cal, value / 16.0));

        $display("case CAL_EN low");
        cal_en = 1'b0;
        foreach (test_inputs[i]) begin
            convert(test_inputs[i], code);
            check(code == model.raw_code(test_inputs[i]),
                  $sformatf("CAL_EN low: input %0.1f LSB gives %0d, raw %0d",
                            test_inputs[i], code, model.raw_code(test_inputs[i])));
        end
        cal_en = 1'b1;

        $display("case offset -4.2 LSB");
        model.configure(3, 0, 0, 1, 0, -4.2);
        start(2'd0, length);
        check_calibration("offset -4.2 LSB", 1);
        read_item(11, value);
        check(value == 31, $sformatf("offset -4.2 LSB: base %0d, expected 31", value));
        check(cal_fault === 1'b1, "offset -4.2 LSB: null measurement at 0 did not raise CAL_FAULT");
        check_codes("offset -4.2 LSB", 1);

        $display("case offset +4.2 LSB");
        model.configure(3, 0, 0, 1, 0, 4.2);
        start(2'd0, length);
        check_calibration("offset +4.2 LSB", 1);
        read_item(11, value);
        check(value == 1, $sformatf("offset +4.2 LSB: base %0d, expected 1", value));
        check_codes("offset +4.2 LSB", 1);

        $display("case CAL_REPEAT");
        model.configure(3, 0, 0, 1, 0, 0.1);
        for (int repeat_log = 0; repeat_log <= 3; repeat_log++) begin
            start(2'(repeat_log), length);
            check(length == 8 * (1 + 10 * (1 << repeat_log)) + 5 + 1,
                  $sformatf("CAL_REPEAT %0d: calibration took %0d cycles", repeat_log, length));
            check_calibration($sformatf("CAL_REPEAT %0d", repeat_log), 1 << repeat_log);
            for (int k = 9; k >= 5; k--) begin
                read_item(k, value);
                if (repeat_log == 0)
                    first_residues[k] = value;
                else
                    check(value == first_residues[k] << repeat_log,
                          $sformatf("CAL_REPEAT %0d: D%0d is %0d, expected %0d", repeat_log, k, value,
                                    first_residues[k] << repeat_log));
            end
        end

        // Change CAL_REPEAT after the calibration
        for (int k = 9; k >= 5; k--)
            read_item(k - 5, first_terms[k]);
        cal_repeat = 2'd0;
        for (int k = 9; k >= 5; k--) begin
            read_item(k - 5, value);
            check(value == first_terms[k], $sformatf("e%0d follows CAL_REPEAT after the calibration", k));
        end

        $display("case measurement saturation");
        model.configure(10, 0, 0, 0, 0, 0);
        start(2'd0, length);
        check(cal_fault === 1'b1, "residue search at its end did not raise CAL_FAULT");

        $display("case correction saturation");
        model.configure(23.77, 7.92, 7.92, 0, 3.96, 0);
        start(2'd0, length);
        check(cal_fault === 1'b0, "CAL_FAULT after an in-range calibration");
        check_calibration("alternating residues", 1);
        saw_empty_cal = 1'b0;
        convert(690.5, code);
        check(saw_empty_cal, "correction never reached CAL = 0");
        check(cal_fault === 1'b1, "saturated correction did not raise CAL_FAULT");

        $display("case CALIBRATE during a conversion");
        model.configure(3, 0, 0, 1, 0, 0);
        start(2'd0, length);
        model.vin = 300.5;
        @(negedge clk);
        while (!valid)
            @(negedge clk);
        model.vin = 600.5;
        repeat (8) @(negedge clk);
        calibrate = 1'b1;
        @(negedge clk);
        calibrate = 1'b0;
        value = cycles;
        while (!valid && cycles - value < 20)
            @(negedge clk);
        check(valid === 1'b1 && ready === 1'b1, "conversion under way was not finished");
        check(data == 600 || data == 599 || data == 601, $sformatf("finished conversion gives %0d, expected 600", data));
        @(negedge clk);
        check(ready === 1'b0, "READY stayed high after CALIBRATE");
        wait_ready(length);
        check(length == REQUESTED_CYCLES,
              $sformatf("calibration after CALIBRATE took %0d cycles, expected %0d", length, REQUESTED_CYCLES));
        check_calibration("recalibration", 1);
        check_codes("recalibration", 1);

        $display("case CALIBRATE during the start-up calibration");
        model.configure(3, 0, 0, 1, 0, 0);
        @(negedge clk);
        rst_n = 1'b0;
        released = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        released = 1'b1;
        value = cycles;
        repeat (43) @(negedge clk);
        calibrate = 1'b1;
        @(negedge clk);
        calibrate = 1'b0;
        wait_ready(length);
        length = cycles - value;
        check(length == STARTUP_CYCLES + 1 + REQUESTED_CYCLES,
              $sformatf("start-up calibration with CALIBRATE took %0d cycles, expected %0d", length,
                        STARTUP_CYCLES + 1 + REQUESTED_CYCLES));
        check_calibration("CALIBRATE during start-up", 1);
        check_codes("CALIBRATE during start-up", 1);

        $display("case CALIBRATE during a requested calibration");
        calibrate = 1'b1;
        @(negedge clk);
        calibrate = 1'b0;
        while (ready)
            @(negedge clk);
        value = cycles;
        repeat (20) @(negedge clk);
        calibrate = 1'b1;
        @(negedge clk);
        calibrate = 1'b0;
        wait_ready(length);
        length = cycles - value;
        check(length == 2 * REQUESTED_CYCLES,
              $sformatf("requested calibration with CALIBRATE took %0d cycles, expected %0d", length,
                        2 * REQUESTED_CYCLES));
        check_calibration("CALIBRATE during a calibration", 1);

        $display("case CALIBRATE on the last edge of a calibration");
        calibrate = 1'b1;
        @(negedge clk);
        calibrate = 1'b0;
        while (ready)
            @(negedge clk);
        value = cycles;
        repeat (REQUESTED_CYCLES - 2) @(negedge clk);
        calibrate = 1'b1;
        @(negedge clk);
        calibrate = 1'b0;
        wait_ready(length);
        length = cycles - value;
        check(length == 2 * REQUESTED_CYCLES,
              $sformatf("calibration with CALIBRATE at its last edge took %0d cycles, expected %0d", length,
                        2 * REQUESTED_CYCLES));
        check_codes("CALIBRATE at the last edge", 1);

        $display("case CAL_FAULT cleared by a calibration");
        model.configure(23.77, 7.92, 7.92, 0, 3.96, 0);
        start(2'd0, length);
        convert(690.5, code);
        check(cal_fault === 1'b1, "saturated correction did not raise CAL_FAULT");
        calibrate = 1'b1;
        @(negedge clk);
        calibrate = 1'b0;
        while (ready)
            @(negedge clk);
        wait_ready(length);
        check(cal_fault === 1'b0, "CAL_FAULT survived the next calibration");

        $display("case RST_N during calibration");
        model.configure(3, 0, 0, 1, 0, 0);
        start(2'd0, length);
        for (int k = 9; k >= 5; k--)
            read_item(k - 5, first_terms[k]);
        for (int k = 9; k >= 5; k--)
            read_item(k, first_residues[k]);
        calibrate = 1'b1;
        @(negedge clk);
        calibrate = 1'b0;
        while (ready)
            @(negedge clk);
        repeat (45) @(posedge clk);
        #20;
        rst_n = 1'b0;
        released = 1'b0;
        #5;
        check(sample === 1'b0 && reset === 1'b1 && d === 10'd0 && dd === 1'b0 && cal === 5'd16
              && latch === 1'b0 && valid === 1'b0 && ready === 1'b0 && cal_fault === 1'b0,
              "outputs not at their reset values while RST_N is low");
        read_sel = 4'd9;
        #1;
        check(read_data === 10'd0, "residue sum not cleared by RST_N");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        released = 1'b1;
        value = cycles;
        wait_ready(length);
        check(length == STARTUP_CYCLES + 1,
              $sformatf("calibration after RST_N took %0d cycles, expected %0d", length, STARTUP_CYCLES + 1));
        for (int k = 9; k >= 5; k--) begin
            read_item(k - 5, value);
            check(value == first_terms[k], $sformatf("e%0d differs after a restarted calibration", k));
            read_item(k, value);
            check(value == first_residues[k], $sformatf("D%0d differs after a restarted calibration", k));
        end
        check_codes("after RST_N", 1);

        $display("case fine step");
        model.configure(1, 0, 0.5, 0, 0, 0.3);
        cal_fine = 1'b1;
        start(2'd0, length);
        check(fine === 1'b1, "FINE low after a calibration with CAL_FINE high");
        check(cal_fault === 1'b0, "CAL_FAULT after a fine calibration within reach");
        check_calibration("fine step", 1);
        check_codes("fine step", 1);

        $display("case CAL_FINE changed without CALIBRATE");
        cal_fine = 1'b0;
        repeat (3) @(negedge clk);
        check(fine === 1'b1, "FINE followed the pin without a calibration");
        check_calibration("CAL_FINE low, no calibration", 1);
        check_codes("CAL_FINE low, no calibration", 1);

        $display("case CAL_FINE changed with CALIBRATE");
        calibrate = 1'b1;
        @(negedge clk);
        calibrate = 1'b0;
        while (ready)
            @(negedge clk);
        wait_ready(length);
        check(fine === 1'b0, "FINE high after a calibration with CAL_FINE low");
        check_calibration("coarse after CALIBRATE", 1);
        check_codes("coarse after CALIBRATE", 1);

        $display("case CAL_FINE changed during a calibration");
        cal_fine = 1'b1;
        calibrate = 1'b1;
        @(negedge clk);
        calibrate = 1'b0;
        while (ready)
            @(negedge clk);
        repeat (20) @(negedge clk);
        cal_fine = 1'b0;
        wait_ready(length);
        check(fine === 1'b1, "FINE took the pin in the middle of a calibration");
        check_calibration("CAL_FINE low during a fine calibration", 1);
        check_codes("CAL_FINE low during a fine calibration", 1);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
