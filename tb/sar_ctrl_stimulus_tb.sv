// Typical controller stimulus

`timescale 1ns/1ps

module sar_ctrl_stimulus_tb;

    localparam real PERIOD = 62.5;
    localparam int CONVERSIONS = 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       calibrate = 1'b0;
    logic       cal_en = 1'b1;
    logic       cal_fine = 1'b1;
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

    sar_ctrl dut (.*);

    array_model model (
        .sample(sample), .reset(reset), .d(d), .dd(dd), .cal(cal), .fine(fine),
        .latch(latch), .comp(comp)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Code centres of the converter bench
    real levels [CONVERSIONS] = '{51.5, 511.5, 512.5, 972.5};

    string path;
    string lines [$];
    int file;
    int first = -1;
    int conversions = 0;
    bit recording = 1'b1;

    // Record the inputs that each rising edge samples
    always @(posedge clk)
        if (recording)
            lines.push_back($sformatf("%0d %0d %0d %0d %0d %0d %0d", rst_n, calibrate, cal_en, cal_fine, cal_repeat, read_sel, comp));

    // Start the window with the first frame
    always @(negedge clk)
        if (first < 0 && dut.converting)
            first = lines.size();

    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            path = "controller_typical.txt";

        model.configure(3, 0, 0, 1, 0, 0);
        model.vin = levels[0];

        // Reset, calibrate, then convert the four levels
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        while (conversions < CONVERSIONS) begin
            @(negedge clk);
            if (valid) begin
                $display("conversion %0d of %0.1f LSB gives %0d", conversions, levels[conversions], data);
                conversions++;
                if (conversions < CONVERSIONS)
                    model.vin = levels[conversions];
            end
        end
        repeat (2) @(negedge clk);
        recording = 1'b0;

        // Write the header, the window and the cycles
        file = $fopen(path, "w");
        if (file == 0) begin
            $fatal(1, "cannot write %s", path);
        end
        $fdisplay(file, "rst_n calibrate cal_en cal_fine cal_repeat read_sel comp");
        $fdisplay(file, "# window %0d %0d", first, first + 16 * CONVERSIONS);
        foreach (lines[i])
            $fdisplay(file, "%s", lines[i]);
        $fclose(file);
        $display("wrote %0d cycles to %s, window %0d to %0d", lines.size(), path, first, first + 16 * CONVERSIONS);
        $finish;
    end

endmodule
