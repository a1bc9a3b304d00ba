// Controller reset test

`timescale 1ns/1ps

module sar_ctrl_reset_tb;

    localparam real PERIOD = 62.5;
    localparam int RUN_CYCLES = 300;

    logic       clk = 1'b0;
    logic       rst_n;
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

    int unknown_outputs = 0;
    bit running = 1'b0;

    always #(PERIOD / 2)
        if (running)
            clk = ~clk;

    sar_ctrl dut (.*);

    array_model model (
        .sample(sample), .reset(reset), .d(d), .dd(dd), .cal(cal), .fine(fine),
        .latch(latch), .comp(comp)
    );

    // Count unknown bits on every output and every readout item
    task automatic sample_outputs(input string label);
        int unknown;
        unknown = $countbits({sample, reset, d, dd, cal, latch, data, valid, ready, cal_fault},
                             1'bx, 1'bz);
        for (int select = 0; select < 16; select++) begin
            read_sel = select;
            #0.1;
            unknown += $countbits(read_data, 1'bx, 1'bz);
        end
        if (unknown > 0)
            $display("%0d unknown output bits %s", unknown, label);
        unknown_outputs += unknown;
    endtask

    initial begin
        model.configure(3, 0, 0, 1, 0, 0);
        model.vin = 511.5;

        // Assert reset with the clock stopped, so that only the reset defines the registers
        #1;
        rst_n = 1'b0;
        #100;
        $display("checking outputs during reset");
        sample_outputs("during reset");

        // Release between clock edges
        rst_n = 1'b1;
        #1;
        $display("checking outputs at release");
        sample_outputs("at release");

        // Run through calibration and some conversions
        $display("running %0d cycles", RUN_CYCLES);
        running = 1'b1;
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(posedge clk);
            #3;
            sample_outputs($sformatf("after rising edge %0d", cycle));
            @(negedge clk);
            #3;
            sample_outputs($sformatf("after falling edge %0d", cycle));
        end

        $display("READY is %0b after %0d cycles", ready, RUN_CYCLES);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
