// Gate-level activity run

`timescale 1ns/1ps

module sar_ctrl_power_tb;

    localparam real PERIOD = 62.5;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       calibrate;
    logic       cal_en;
    logic       cal_fine;
    logic [1:0] cal_repeat;
    logic [3:0] read_sel;
    logic       comp;
    wire        sample;
    wire        reset;
    wire  [9:0] d;
    wire        dd;
    wire  [4:0] cal;
    wire        fine;
    wire        latch;
    wire  [9:0] data;
    wire        valid;
    wire        ready;
    wire        cal_fault;
    wire  [9:0] read_data;

    sar_ctrl dut (
        .clk(clk), .rst_n(rst_n), .calibrate(calibrate), .cal_en(cal_en), .cal_fine(cal_fine),
        .cal_repeat(cal_repeat), .read_sel(read_sel), .comp(comp),
        .sample(sample), .reset(reset), .d(d), .dd(dd), .cal(cal), .fine(fine), .latch(latch),
        .data(data), .valid(valid), .ready(ready), .cal_fault(cal_fault),
        .read_data(read_data)
    );

    always #(PERIOD / 2) clk = ~clk;

    string stimulus;
    string vcd;
    int first;
    int last;
    int file;
    int fields;
    int line;
    int values [7];

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("vcd=%s", vcd)
            || !$value$plusargs("first=%d", first) || !$value$plusargs("last=%d", last)) begin
            $fatal(1, "+stimulus, +vcd, +first and +last are required");
        end
        file = $fopen(stimulus, "r");
        if (file == 0) begin
            $fatal(1, "cannot read %s", stimulus);
        end

        // Apply one line per cycle on the falling edge
        line = 0;
        while (line < last) begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d\n",
                             values[0], values[1], values[2], values[3], values[4], values[5], values[6]);
            if (fields != 7) begin
                $fatal(1, "line %0d of %s has %0d fields", line, stimulus, fields);
            end
            @(negedge clk);
            {rst_n, calibrate, cal_en, cal_fine} = {values[0][0], values[1][0], values[2][0], values[3][0]};
            cal_repeat = values[4][1:0];
            read_sel = values[5][3:0];
            comp = values[6][0];

            if (line == first) begin
                $display("dumping cycles %0d to %0d", first, last);
                $dumpfile(vcd);
                $dumpvars(0, dut);
            end
            line++;
        end

        @(negedge clk);
        $dumpflush;
        $display("run complete");
        $finish;
    end

    // Report each result inside the window
    always @(negedge clk)
        if (valid && line > first)
            $display("data %0d", data);

endmodule
