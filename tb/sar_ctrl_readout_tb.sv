// Controller readout of one behavioural array

`timescale 1ns/1ps

module sar_ctrl_readout_tb;

    localparam real PERIOD = 62.5;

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

    real error9 = 0.0;
    real error8 = 0.0;
    real error7 = 0.0;
    real error6 = 0.0;
    real error5 = 0.0;
    real offset_lsb;
    real level;
    int  repeat_log;
    int  value;
    int  found;

    sar_ctrl dut (.*);

    array_model model (
        .sample(sample), .reset(reset), .d(d), .dd(dd), .cal(cal), .fine(fine),
        .latch(latch), .comp(comp)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Read the array and the levels from plusargs
    initial begin
        void'($value$plusargs("e9=%f", error9));
        void'($value$plusargs("e8=%f", error8));
        void'($value$plusargs("e7=%f", error7));
        void'($value$plusargs("e6=%f", error6));
        void'($value$plusargs("e5=%f", error5));
        if (!$value$plusargs("offset=%f", offset_lsb))
            offset_lsb = 0.0;
        if (!$value$plusargs("repeat_log=%d", repeat_log))
            repeat_log = 0;
        model.configure(error9, error8, error7, error6, error5, offset_lsb);

        // Calibrate from reset
        cal_repeat = 2'(repeat_log);
        model.vin = 0.5;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2000) begin
            @(negedge clk);
            if (ready)
                break;
        end
        if (!ready) begin
            $display("READY never rose");
            $finish;
        end

        // Print the readout
        for (int item = 0; item <= 11; item++) begin
            @(negedge clk);
            read_sel = 4'(item);
            #1;
            value = (item <= 9) ? int'($signed(read_data)) : int'(read_data);
            $display("item_%0d = %0d", item, value);
        end
        $display("cal_fault = %0d", cal_fault);

        // Convert each level twice and keep the second code
        for (int index = 0; index < 8; index++) begin
            case (index)
                0: found = $value$plusargs("level0=%f", level);
                1: found = $value$plusargs("level1=%f", level);
                2: found = $value$plusargs("level2=%f", level);
                3: found = $value$plusargs("level3=%f", level);
                4: found = $value$plusargs("level4=%f", level);
                5: found = $value$plusargs("level5=%f", level);
                6: found = $value$plusargs("level6=%f", level);
                default: found = $value$plusargs("level7=%f", level);
            endcase
            if (!found)
                break;
            model.vin = level;
            repeat (2) begin
                @(negedge clk);
                while (!valid)
                    @(negedge clk);
            end
            $display("code_%0d = %0d", index, data);
        end
        $finish;
    end

endmodule
