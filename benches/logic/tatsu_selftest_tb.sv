`timescale 1ns / 1fs

module tatsu_selftest_tb #(
    parameter CHAR_FILE = "model_char_tt.txt",
    parameter real DROOP = -200.0      // V/s, large, so that a 16-cycle record moves by several LSB
);

    localparam real PERIOD = 1000.0;
    localparam real VICM = 0.55;
    localparam real LSB = 0.8 / 1024.0;
    localparam real ADC_LEAD = 10.0;
    localparam real SETTLE = 5.0;      // after an edge, for the outputs of the logic
    localparam real TRACK_PROBE = 250.0;

    logic clk, resetn, test;
    logic [1:0] hlen;
    wire hold, record;
    real vdd, vss, ibias, inp, inn;
    real outp, outn, twin_outp, twin_outn;

    tatsu_selftest sequencer (
        .CLK(clk), .RESETN(resetn), .TEST(test), .HLEN(hlen), .HOLD(hold), .RECORD(record)
    );

    tatsu_model #(.CHAR_FILE(CHAR_FILE), .DROOP(DROOP)) analog (
        .VDD(vdd), .VSS(vss), .CLK(clk), .HOLD(hold), .IBIAS(ibias),
        .INP(inp), .INN(inn), .OUTP(outp), .OUTN(outn)
    );

    tatsu_model #(.CHAR_FILE(CHAR_FILE), .DROOP(DROOP)) twin (
        .VDD(vdd), .VSS(vss), .CLK(clk), .HOLD(1'b0), .IBIAS(ibias),
        .INP(inp), .INN(inn), .OUTP(twin_outp), .OUTN(twin_outn)
    );

    int failures = 0;
    int cycle = 0;
    int records = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL cycle %0d (%.3f us): %s", cycle, $realtime / 1000.0, message);
    endtask

    function automatic int hold_cycles(input logic [1:0] code);
        return 16 << (2 * code);
    endfunction

    // ideal 10-bit converter, 0.8 Vppd full scale
    function automatic int code_of(input real v);
        int code;
        code = $floor((v + 0.4) / LSB);
        if (code < 0) return 0;
        if (code > 1023) return 1023;
        return code;
    endfunction

    // clock, rising edges at whole periods
    initial begin
        clk = 1'b0;
        #(PERIOD / 2.0);
        forever begin
            #(PERIOD / 2.0) clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
        end
    end

    // slow sine around -0.1 V, so that the held output stays negative and
    // inside full scale through a 1024-cycle droop
    initial begin
        vdd = 1.2;
        vss = 0.0;
        ibias = 10e-6;
        forever begin
            inp = VICM + (-0.1 + 0.04 * $sin(2.0 * 3.141592653589793 * $realtime / (37.0 * PERIOD))) / 2.0;
            inn = 2.0 * VICM - inp;
            #(20.0);
        end
    end

    // reference sequence, from TEST and HLEN at each rising edge
    bit ref_hold;        // HOLD since the last falling edge
    bit ref_armed;       // TEST seen low since the last test ended
    bit ref_start;       // a test starts at the next falling edge
    bit ref_recovery;    // the next rising edge is the recovery track
    bit tested;          // a test has started since time zero
    int ref_left;        // falling edges to come that keep HOLD high
    int ref_length;

    task automatic reference_reset;
        ref_hold = 0;
        ref_armed = 1;
        ref_start = 0;
        ref_recovery = 0;
        ref_left = 0;
    endtask

    initial reference_reset();

    always @(negedge resetn) reference_reset();

    always @(posedge clk) begin
        cycle++;
        if (resetn && !ref_hold) begin
            if (!test) begin
                ref_armed = 1;
            end else if (ref_armed) begin
                ref_start = 1;
                ref_armed = 0;
                ref_length = hold_cycles(hlen);
                tested = 1;
            end
        end
    end

    always @(negedge clk) begin
        if (resetn) begin
            ref_recovery = ref_hold && ref_left == 0;
            if (ref_start) begin
                ref_left = ref_length;
                ref_start = 0;
            end
            ref_hold = ref_left > 0;
            if (ref_left > 0) ref_left--;
        end
    end

    // HOLD and RECORD move only just after a falling edge, or at reset
    real t_fall = -1.0e9;

    always @(negedge clk) t_fall = $realtime;

    always @(hold or record) begin
        if (resetn === 1'b1 && !(clk === 1'b0 && $realtime - t_fall <= SETTLE))
            fail($sformatf("HOLD %b and RECORD %b moved away from a falling edge of CLK", hold, record));
    end

    // levels after each edge
    always @(negedge clk) begin
        #(SETTLE);
        if (hold !== ref_hold) fail($sformatf("HOLD is %b after the falling edge, expected %b", hold, ref_hold));
        if (record !== ref_hold) fail($sformatf("RECORD is %b after the falling edge, expected %b", record, ref_hold));
    end

    always @(posedge clk) begin
        #(SETTLE);
        if (hold !== ref_hold) fail($sformatf("HOLD is %b after the rising edge, expected %b", hold, ref_hold));
    end

    // a track shorts the outputs, a hold does not
    always @(posedge clk) begin
        bit expected, seen;
        expected = !ref_hold;
        #(TRACK_PROBE);
        seen = outp == outn;
        if (expected && !seen)
            fail(ref_recovery ? "no recovery track after the test"
                 : ref_start ? "no normal track in the cycle that took TEST" : "no track");
        if (!expected && seen) fail("a track inside the hold");
    end

    // the converter, 10 ns before each rising edge; the samples of a record
    // go to the tester
    int codes[$];

    always @(negedge clk) begin
        real v;
        #(PERIOD / 2.0 - ADC_LEAD);
        v = outp - outn;
        if (!tested && v != twin_outp - twin_outn)
            fail($sformatf("held sample %.6f V, %.6f V with HOLD tied low", v, twin_outp - twin_outn));
        if (record === 1'b1) codes.push_back(code_of(v));
    end

    always @(negedge resetn) codes.delete();

    // the tester's droop: last code less first, over (length - 1) periods
    always @(negedge clk) begin
        real measured, expected;
        #(SETTLE);
        if (resetn && ref_recovery) begin
            records++;
            expected = DROOP * (ref_length - 1) * PERIOD * 1.0e-9;
            if (codes.size() != ref_length) begin
                fail($sformatf("record of %0d samples, expected %0d", codes.size(), ref_length));
            end else begin
                measured = (codes[codes.size() - 1] - codes[0]) * LSB;
                $display("record of %0d samples: droop %.3f mV, expected %.3f mV",
                         ref_length, measured * 1.0e3, expected * 1.0e3);
                if (measured - expected > LSB || expected - measured > LSB)
                    fail($sformatf("droop %.3f mV over %0d samples, expected %.3f mV within one LSB",
                                   measured * 1.0e3, ref_length, expected * 1.0e3));
                foreach (codes[i])
                    if (codes[i] == 0 || codes[i] == 1023) begin
                        fail($sformatf("record sample %0d at full scale", i + 1));
                        break;
                    end
            end
            codes.delete();
        end
    end

    // reset clears HOLD and RECORD without a clock edge
    always @(negedge resetn) begin
        #(SETTLE);
        if (hold !== 1'b0 || record !== 1'b0)
            fail($sformatf("HOLD %b and RECORD %b after RESETN fell", hold, record));
    end

    // stimulus, changed in the middle of the low phase
    task automatic low_phases(input int count);
        repeat (count) begin
            @(negedge clk);
            #(PERIOD / 4.0);
        end
    endtask

    // TEST high at exactly one rising edge
    task automatic pulse(input logic [1:0] length);
        low_phases(1);
        hlen = length;
        test = 1'b1;
        low_phases(1);
        test = 1'b0;
    endtask

    initial begin
        resetn = 1'b0;
        test = 1'b0;
        hlen = 2'd0;
        tested = 0;
        low_phases(3);
        resetn = 1'b1;

        // normal operation against the twin
        low_phases(40);

        // TEST high over one falling edge, seen by no rising edge
        @(posedge clk);
        #(PERIOD / 4.0);
        test = 1'b1;
        low_phases(1);
        test = 1'b0;
        low_phases(4);

        // every length, each from a one-cycle pulse
        pulse(2'd0);
        low_phases(20);

        // a pulse in the middle of a test is ignored
        pulse(2'd1);
        low_phases(20);
        pulse(2'd3);
        low_phases(50);

        // TEST rising inside a test and outlasting it starts no second one
        pulse(2'd2);
        low_phases(100);
        hlen = 2'd0;
        test = 1'b1;
        low_phases(180);
        test = 1'b0;
        low_phases(4);

        pulse(2'd3);
        low_phases(1030);

        // TEST held high runs one test, and one cycle low starts the next
        hlen = 2'd0;
        test = 1'b1;
        low_phases(40);
        test = 1'b0;
        low_phases(1);
        test = 1'b1;
        low_phases(1);
        test = 1'b0;
        low_phases(20);

        // reset in the middle of a test, while CLK is high
        pulse(2'd1);
        low_phases(10);
        @(posedge clk);
        #(300.0);
        resetn = 1'b0;
        low_phases(2);
        resetn = 1'b1;
        low_phases(4);
        pulse(2'd0);
        low_phases(20);

        if (records != 7) fail($sformatf("%0d records ended, expected 7", records));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
