// A coherent record of held samples from the real-number model, as the sfdr
// bench takes it from the transistors: a differential tone of amplitude AMP
// per side at BIN/POINTS of the clock, CLK high for track from time zero,
// WARM cycles first, then one held sample per cycle read 10 ns before the
// next track. Each line of OUT is "time value", as the ngspice benches write.
//
// Parameter (iverilog -P): CHAR_FILE, the characterisation file, which also
// gives the source resistance on each input.
// Plusargs: +out=FILE +vdd=V +points=N +bin=K +amp=V +vicm=V +fclk=HZ +warm=CYCLES
//           +step=NS (the tone is updated every step, 1 ns unless given)

`timescale 1ns / 1fs

module tatsu_record_tb #(
    parameter CHAR_FILE = "tatsu_char.txt"
);

    string char_file, out_file;
    real vdd, amp, vicm, fclk, period, fin, step;
    int points, bin, warm, fd;
    real vdd_pin, vss_pin, ibias_pin, inp, inn, outp, outn;
    logic clk;

    tatsu_model #(.CHAR_FILE(CHAR_FILE)) dut (
        .VDD(vdd_pin), .VSS(vss_pin), .CLK(clk), .HOLD(1'b0), .IBIAS(ibias_pin),
        .INP(inp), .INN(inn), .OUTP(outp), .OUTN(outn)
    );

    function automatic real plusarg_real(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) return value;
        return fallback;
    endfunction

    function automatic int plusarg_int(input string name, input int fallback);
        int value;
        if ($value$plusargs({name, "=%d"}, value)) return value;
        return fallback;
    endfunction

    initial begin
        if (!$value$plusargs("out=%s", out_file)) out_file = "model_samples.txt";
        vdd = plusarg_real("vdd", 1.2);
        amp = plusarg_real("amp", 0.2);
        vicm = plusarg_real("vicm", 0.55);
        fclk = plusarg_real("fclk", 1.0e6);
        points = plusarg_int("points", 64);
        bin = plusarg_int("bin", 31);
        warm = plusarg_int("warm", 12);
        step = plusarg_real("step", 1.0);
        if (fclk <= 0.0 || step <= 0.0 || points < 8) begin
            $display("tatsu_record_tb: ERROR: fclk, step and points must be positive");
            $fatal(1);
        end
        period = 1.0e9 / fclk;
        fin = fclk * bin / points;
        vdd_pin = vdd;
        vss_pin = 0.0;
        ibias_pin = 0.0;
        clk = 1'b1;
        inp = vicm;
        inn = vicm;
        fd = $fopen(out_file, "w");
        if (fd == 0) begin
            $display("tatsu_record_tb: ERROR: cannot write %s", out_file);
            $fatal(1);
        end

        fork
            // the tone
            forever begin
                inp = vicm + amp * $sin(2.0 * 3.141592653589793 * fin * $realtime * 1.0e-9);
                inn = vicm - amp * $sin(2.0 * 3.141592653589793 * fin * $realtime * 1.0e-9);
                #(step);
            end

            // track in the first half of each cycle
            forever begin
                #(period / 2.0) clk = 1'b0;
                #(period / 2.0) clk = 1'b1;
            end

            // held samples, 10 ns before each track
            begin
                for (int k = warm + 1; k <= warm + points; k++) begin
                    #(k * period - 10.0 - $realtime);
                    $fdisplay(fd, "%.9e %.9e", $realtime * 1.0e-9, outp - outn);
                end
                $fclose(fd);
                $finish;
            end
        join
    end

endmodule
