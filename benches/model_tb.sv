// Sine or DC testbench of lpf_model, set up by plusargs, that records input and output.
`timescale 1ns / 1ps

module model_tb;
    parameter real STEP = 5.0e-9;  // s, the model's step

    real  inp, inn, vcm, vc1, outp, outn;
    logic sel_lo, sel_hi, powered;

    // The block runs' parameters, each line ending in a comma
    lpf_model #(
`include "lpf_model_params.svh"
        .STEP(STEP)
    ) dut (
        .inp(inp), .inn(inn), .vcm(vcm), .vc1(vc1),
        .sel_lo(sel_lo), .sel_hi(sel_hi), .powered(powered),
        .outp(outp), .outn(outn)
    );

    localparam real PI = 3.14159265358979323846;

    real    frequency, amplitude, settle, length, applied, next, time_k;
    string  range, path;
    integer file, k;

    // Input of the differential drive at time T
    function automatic real drive(input real t);
        return (frequency == 0.0) ? amplitude : amplitude * $sin(2.0 * PI * frequency * t);
    endfunction

    initial begin
        if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "model_tb: no +frequency");
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_tb: no +amplitude");
        if (!$value$plusargs("vc1=%f", vc1))             $fatal(1, "model_tb: no +vc1");
        if (!$value$plusargs("settle=%f", settle))       $fatal(1, "model_tb: no +settle");
        if (!$value$plusargs("length=%f", length))       $fatal(1, "model_tb: no +length");
        if (!$value$plusargs("range=%s", range))         $fatal(1, "model_tb: no +range");
        if (!$value$plusargs("record_file=%s", path))    $fatal(1, "model_tb: no +record_file");
        if (range == "100k") begin
            sel_lo = 1'b1;
            sel_hi = 1'b0;
        end else if (range == "400k") begin
            sel_lo = 1'b0;
            sel_hi = 1'b1;
        end else begin
            $fatal(1, "model_tb: range '%s' is neither 100k nor 400k", range);
        end
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model_tb: can't write %s", path);
        vcm = 0.45;
        powered = 1'b1;

        // The model steps at k STEP. This process runs half a step later, so
        // it reads step k and sets the input of step k + 1 with no race.
        applied = drive(STEP);
        inp = vcm + 0.5 * applied;
        inn = vcm - 0.5 * applied;
        #(0.5 * STEP * 1s);
        for (k = 1; ; k++) begin
            #(STEP * 1s);
            time_k = k * STEP;
            if (time_k >= settle)
                $fwrite(file, "%.12e %.12e %.12e\n", time_k, applied, outp - outn);
            if (time_k >= settle + length)
                break;
            applied = drive((k + 1) * STEP);
            inp = vcm + 0.5 * applied;
            inn = vcm - 0.5 * applied;
        end
        $fclose(file);

        // The coefficients that the model took at this VC1
        $display("c1_vc1 = %.10e", dut.c1Vc1);
        $display("c3_vc1 = %.10e", dut.c3Vc1);
        $display("c1_vc2 = %.10e", dut.c1Vc2);
        $display("c3_vc2 = %.10e", dut.c3Vc2);
        $display("c2_vc1 = %.10e", dut.c2Vc1);
        $display("c2_vc2 = %.10e", dut.c2Vc2);
        $finish;
    end
endmodule
