// Behavioural array and comparator

`timescale 1ns/1ps

module array_model (
    input  logic       sample,
    input  logic       reset,
    input  logic [9:0] d,
    input  logic       dd,
    input  logic [4:0] cal,
    input  logic       fine,
    input  logic       latch,
    output logic       comp
);

    // Capacitors in units, levels in LSB
    real capacitor [0:9];
    real dummy;
    real step;
    real offset;
    real vin;
    real held;

    initial begin
        for (int k = 0; k <= 9; k++)
            capacitor[k] = 2.0 ** k;
        dummy = 1.0;
        step = 0.27;
        offset = 0.0;
        vin = 0.0;
        held = 0.0;
        comp = 1'b0;
    end

    // Configure an array
    task automatic configure(input real error9, input real error8, input real error7,
                             input real error6, input real error5, input real offset_lsb);
        for (int k = 0; k <= 9; k++)
            capacitor[k] = 2.0 ** k;
        capacitor[9] += error9;
        capacitor[8] += error8;
        capacitor[7] += error7;
        capacitor[6] += error6;
        capacitor[5] += error5;
        offset = offset_lsb;
    endtask

    function automatic real total();
        total = dummy;
        for (int k = 0; k <= 9; k++)
            total += capacitor[k];
    endfunction

    // Calibration step of the drivers' mode, half the coarse one in fine mode
    function automatic real active_step();
        return fine ? step / 2.0 : step;
    endfunction

    // Bit weight in LSB
    function automatic real weight(input int k);
        return 1024.0 * capacitor[k] / total();
    endfunction

    // Term e_k in LSB
    function automatic real term(input int k);
        return weight(k) - 2.0 ** k;
    endfunction

    // Residue V_k in LSB
    function automatic real residue(input int k);
        real lower;
        lower = 1024.0 * dummy / total();
        for (int j = 0; j < k; j++)
            lower += weight(j);
        return weight(k) - lower;
    endfunction

    // Uncorrected conversion result
    function automatic int raw_code(input real input_lsb);
        real level;
        raw_code = 0;
        for (int k = 9; k >= 0; k--) begin
            level = 0.0;
            for (int j = 0; j <= 9; j++)
                if (j == k || raw_code[j])
                    level += weight(j);
            if (level - input_lsb <= offset)
                raw_code |= 1 << k;
        end
    endfunction

    // Bottom-plate level seen by TOP
    function automatic real level();
        real charge;
        charge = dummy * (sample ? vin : 1024.0 * dd);
        for (int k = 0; k <= 9; k++)
            charge += capacitor[k] * (sample ? vin : 1024.0 * d[k]);
        return charge / total() + active_step() * cal;
    endfunction

    // Sampling instant and decision
    always @(negedge reset)
        held = level();

    always @(posedge latch)
        comp <= (level() - held) > offset;

endmodule
