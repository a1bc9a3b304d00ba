// SAR controller with start-up calibration

`timescale 1ns/1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       calibrate,
    input  logic       cal_en,
    input  logic       cal_fine,
    input  logic [1:0] cal_repeat,
    input  logic [3:0] read_sel,
    input  logic       comp,
    output logic       sample,
    output logic       reset,
    output logic [9:0] d,
    output logic       dd,
    output logic [4:0] cal,
    output logic       fine,
    output logic       latch,
    output logic [9:0] data,
    output logic       valid,
    output logic       ready,
    output logic       cal_fault,
    output logic [9:0] read_data
);

    localparam logic [3:0] NULL_TARGET = 4'd10;
    localparam logic [4:0] CAL_MID = 5'd16;

    // State
    logic       converting;
    logic       pending;
    logic       hold_reset;
    logic       fine_mode;
    logic       latch_enable;
    logic [3:0] cycle;
    logic [3:0] target;
    logic [3:0] count;
    logic [1:0] repeat_log;
    logic [4:0] offset_code;
    logic [4:0] base;
    logic [4:0][9:0] residue_sum;

    // Step of the calibration drivers
    // The drivers follow the mode taken at the start of the calibration, never the pin, because
    // the terms are counted in steps of that mode.
    assign fine = fine_mode;

    // Gate the strobe with the low clock phase
    // latch_enable changes only on the rising edge, while ~clk is low, so LATCH cannot glitch.
    assign latch = latch_enable & ~clk;

    // Conversion trial
    logic [3:0] trial_bit;
    logic [10:0] trial_mask;
    logic [9:0] decided_code;
    logic [9:0] next_code;

    // The decision at cycle 5 is that of bit 9.
    assign trial_bit = 4'd14 - cycle;
    assign trial_mask = 11'd1 << trial_bit;
    assign decided_code = comp ? (d & ~trial_mask[9:0]) : d;
    assign next_code = decided_code | trial_mask[10:1];

    // Calibration trial
    logic [2:0] search_bit;
    logic [4:0] search_mask;
    logic [4:0] decided_search;
    logic [4:0] next_search;
    logic       search_saturated;

    assign search_bit = 3'd7 - cycle[2:0];
    assign search_mask = 5'd1 << search_bit;
    assign decided_search = comp ? (cal & ~search_mask) : cal;
    assign next_search = decided_search | (search_mask >> 1);
    assign search_saturated = (decided_search == 5'd0) || (decided_search == 5'd31);

    // Measurement bookkeeping
    // A null result of 0 would give a base of 32, which wraps to 0, so it is limited to 31.
    logic       recalibrate;
    logic       down;
    logic       last_count;
    logic [4:0] new_base;
    logic [2:0] slot;

    assign recalibrate = pending | calibrate;
    assign down = count[0];
    assign last_count = ({1'b0, count} == (5'd2 << repeat_log) - 5'd1);
    assign new_base = (decided_search == 5'd0) ? 5'd31 : 5'd0 - decided_search;
    assign slot = 3'(target - 4'd5);

    // Plate states of a measurement
    // Bit 0 is DD and bit k + 1 is D[k]. The null measurement leaves every plate low.
    function automatic logic [10:0] plates(input logic [3:0] bit_index, input logic capacitor_high);
        logic [10:0] lower;
        if (bit_index == NULL_TARGET)
            return 11'd0;
        lower = (11'd1 << (bit_index + 4'd1)) - 11'd1;
        return capacitor_high ? (11'd1 << (bit_index + 4'd1)) : lower;
    endfunction

    logic [10:0] first_plates;
    logic [10:0] second_plates;
    logic [10:0] next_first_plates;
    logic [3:0]  next_target;
    logic [3:0]  next_count;

    assign first_plates = plates(target, down);
    assign second_plates = plates(target, ~down);

    // Form the terms in steps with 8 fraction bits
    // R_k = D_k / (2n), e9 = R9 / 2 and e_k = (R_k - e9 - ... - e(k+1)) / 2.
    logic signed [15:0] residue [5:9];
    logic signed [15:0] term [5:9];
    logic signed [15:0] above [5:9];

    always_comb begin
        for (int k = 5; k <= 9; k++)
            residue[k] = 16'(signed'(residue_sum[k - 5])) <<< (3'd7 - 3'(repeat_log));

        term[9] = residue[9] >>> 1;
        above[9] = term[9];
        for (int k = 8; k >= 5; k--) begin
            term[k] = (residue[k] - above[k + 1]) >>> 1;
            above[k] = above[k + 1] + term[k];
        end
    end

    // Correct a trial code
    // CAL = 16 - floor(S + 0.5), saturated to 0..31, with bit 5 set on saturation.
    function automatic logic [5:0] correction(input logic [9:0] code);
        logic signed [17:0] sum;
        logic signed [17:0] rounded;
        logic signed [17:0] result;
        sum = 18'sd0;
        for (int k = 5; k <= 9; k++)
            if (code[k])
                sum = sum + 18'(term[k]);
        rounded = (sum + 18'sd128) >>> 8;
        result = 18'sd16 - rounded;
        if (result < 0)
            return {1'b1, 5'd0};
        if (result > 31)
            return {1'b1, 5'd31};
        return {1'b0, 5'(result)};
    endfunction

    // Form the corrections of both outcomes ahead of COMP
    // COMP arrives late in the cycle, so it only selects between two sums that start from
    // the registered code.
    logic [9:0] kept_code;
    logic [9:0] cleared_code;
    logic [5:0] kept_correction;
    logic [5:0] cleared_correction;
    logic [5:0] next_correction;

    assign kept_code = d | trial_mask[10:1];
    assign cleared_code = (d & ~trial_mask[9:0]) | trial_mask[10:1];
    assign kept_correction = cal_en ? correction(kept_code) : {1'b0, CAL_MID};
    assign cleared_correction = cal_en ? correction(cleared_code) : {1'b0, CAL_MID};
    assign next_correction = comp ? cleared_correction : kept_correction;

    // Correction of the first trial, which no decision precedes
    localparam logic [9:0] FIRST_CODE = 10'b1000000000;
    logic [5:0] first_correction;

    always_comb
        first_correction = cal_en ? correction(FIRST_CODE) : {1'b0, CAL_MID};

    // Step to the next measurement
    // count is 0 at the start of every calibration, so the null measurement keeps it rather than clearing it.
    always_comb begin
        next_target = target;
        next_count = count + 4'd1;
        if (target == NULL_TARGET) begin
            next_target = 4'd9;
            next_count = count;
        end else if (last_count) begin
            next_target = target - 4'd1;
            next_count = 4'd0;
        end
    end

    assign next_first_plates = plates(next_target, next_count[0]);

    // Sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            converting <= 1'b0;
            ready <= 1'b0;
            pending <= 1'b0;
            hold_reset <= 1'b0;
            fine_mode <= 1'b0;
            latch_enable <= 1'b0;
            cycle <= 4'd0;
            target <= NULL_TARGET;
            count <= 4'd0;
            repeat_log <= 2'd0;
            offset_code <= 5'd0;
            base <= 5'd0;
            residue_sum <= '0;
            sample <= 1'b0;
            reset <= 1'b1;
            d <= 10'd0;
            dd <= 1'b0;
            cal <= CAL_MID;
            data <= 10'd0;
            valid <= 1'b0;
            cal_fault <= 1'b0;
        end else begin
            ready <= converting;
            valid <= 1'b0;

            if (converting) begin
                pending <= pending | calibrate;
                cycle <= cycle + 4'd1;

                case (cycle)
                    // Open the reset switch
                    4'd2: reset <= 1'b0;

                    // Open the input switches with the first trial
                    // The drivers wait about 14 ns for the switches to open, so the first trial is
                    // applied a cycle ahead of its decision to settle as the later trials do.
                    4'd3: begin
                        sample <= 1'b0;
                        d <= FIRST_CODE;
                        cal <= first_correction[4:0];
                        cal_fault <= cal_fault | first_correction[5];
                    end

                    // First decision in the second half of the next cycle
                    4'd4: latch_enable <= 1'b1;

                    // Last decision, back to tracking or calibration
                    4'd14: begin
                        data <= decided_code;
                        valid <= 1'b1;
                        latch_enable <= 1'b0;
                        d <= 10'd0;
                        cal <= CAL_MID;
                        reset <= 1'b1;
                        sample <= ~recalibrate;
                        converting <= ~recalibrate;
                        hold_reset <= recalibrate;
                        pending <= 1'b0;
                        cycle <= recalibrate ? 4'd0 : 4'd15;
                    end

                    4'd15, 4'd0, 4'd1: ;

                    // Trials for bits 8 to 0
                    default: begin
                        d <= next_code;
                        cal <= next_correction[4:0];
                        cal_fault <= cal_fault | next_correction[5];
                    end
                endcase
            end else begin
                // Measurement plan in cycles 0 to 7
                //   0, 1  RESET high, first plate state, CAL at the base; cycle 0 is held one
                //         more cycle where the plates have just changed state
                //   2     RESET low
                //   3     second plate state, CAL = 10000, first search step
                //   3..7  search steps for CAL bits 4..0, each decided at the next rising edge
                pending <= pending | calibrate;
                cycle <= {1'b0, cycle[2:0] + 3'd1};

                case (cycle[2:0])
                    // Give the comparator's offset storage one more cycle after a plate change
                    // The first measurement of each capacitor and the null after a conversion
                    // start with plates that moved at the last edge, which disturbs TOP and the
                    // preamp outputs at the start of the reset.
                    // Take the step at the start of the calibration, while RESET is still high
                    3'd0: begin
                        if (hold_reset) begin
                            hold_reset <= 1'b0;
                            cycle <= cycle;
                        end else if (target == NULL_TARGET) begin
                            fine_mode <= cal_fine;
                        end
                    end

                    // Open the reset switch
                    3'd1: reset <= 1'b0;

                    // Second plate state and first search step
                    3'd2: begin
                        {d, dd} <= second_plates;
                        cal <= 5'b10000;
                        latch_enable <= 1'b1;
                    end

                    // Result of a measurement
                    3'd7: begin
                        latch_enable <= 1'b0;
                        reset <= 1'b1;
                        cal_fault <= cal_fault | search_saturated;

                        // The null result restarts CAL_FAULT and the sums for this calibration.
                        if (target == NULL_TARGET) begin
                            offset_code <= decided_search;
                            base <= new_base;
                            repeat_log <= cal_repeat;
                            residue_sum <= '0;
                            cal_fault <= search_saturated;
                        end else if (down) begin
                            residue_sum[slot] <= residue_sum[slot] + {5'd0, decided_search};
                        end else begin
                            residue_sum[slot] <= residue_sum[slot] - {5'd0, decided_search};
                        end

                        // A CALIBRATE pulse during the calibration starts another one at once.
                        count <= next_count;
                        if (target == 4'd5 && last_count) begin
                            converting <= ~recalibrate;
                            hold_reset <= recalibrate;
                            pending <= 1'b0;
                            target <= NULL_TARGET;
                            cycle <= recalibrate ? 4'd0 : 4'd15;
                            sample <= ~recalibrate;
                            {d, dd} <= 11'd0;
                            cal <= CAL_MID;
                        end else begin
                            target <= next_target;
                            hold_reset <= next_target != target;
                            {d, dd} <= next_first_plates;
                            cal <= (target == NULL_TARGET) ? new_base : base;
                        end
                    end

                    // Search steps
                    default: cal <= next_search;
                endcase
            end
        end
    end

    // Read out in 1/16 step
    // A term stays within 15.5 steps (248 sixteenths) because every residue does, so 10 bits cannot overflow.
    logic [9:0] term_sixteenths [5:9];

    always_comb
        for (int k = 5; k <= 9; k++)
            term_sixteenths[k] = 10'((term[k] + 16'sd8) >>> 4);

    always_comb begin
        case (read_sel)
            4'd0: read_data = term_sixteenths[5];
            4'd1: read_data = term_sixteenths[6];
            4'd2: read_data = term_sixteenths[7];
            4'd3: read_data = term_sixteenths[8];
            4'd4: read_data = term_sixteenths[9];
            4'd5, 4'd6, 4'd7, 4'd8, 4'd9: read_data = residue_sum[read_sel - 4'd5];
            4'd10: read_data = {5'd0, offset_code};
            4'd11: read_data = {5'd0, base};
            4'd12: read_data = {9'd0, fine_mode};
            default: read_data = 10'd0;
        endcase
    end

endmodule
