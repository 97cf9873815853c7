`timescale 1ns / 1ps

module tatsu_reset_tb;

    localparam real PERIOD = 1000.0;
    localparam int CYCLES_AFTER = 24;

    logic clk, resetn, test;
    logic [1:0] hlen;
    wire hold, record;

    // a gate-level netlist with power pins is compiled with USE_POWER_PINS
    tatsu_selftest dut (
`ifdef USE_POWER_PINS
        .VPWR(1'b1), .VGND(1'b0),
`endif
        .CLK(clk), .RESETN(resetn), .TEST(test), .HLEN(hlen), .HOLD(hold), .RECORD(record)
    );

    int unknowns = 0;
    int instants = 0;
    bit checking = 0;

    initial begin
        clk = 1'b0;
        forever begin
            #(PERIOD / 2.0) clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
        end
    end

    // 5 ns after each edge and in the middle of each phase, from the
    // assertion of RESETN on
    initial begin
        #(PERIOD / 4.0 + 5.0);
        forever begin
            if (checking) begin
                instants++;
                if ($isunknown(hold)) begin
                    unknowns++;
                    $display("HOLD is %b at %.0f ns", hold, $realtime);
                end
                if ($isunknown(record)) begin
                    unknowns++;
                    $display("RECORD is %b at %.0f ns", record, $realtime);
                end
            end
            #(PERIOD / 4.0);
        end
    end

    // every flop starts unknown; RESETN falls before the first clock edge,
    // and is released in a low phase two cycles later
    initial begin
        resetn = 1'b1;
        test = 1'b0;
        hlen = 2'd0;
        #(PERIOD / 4.0);
        resetn = 1'b0;
        checking = 1;
        #(2.5 * PERIOD);
        resetn = 1'b1;

        // a 16-cycle test inside the window, to run the count from its reset state
        #(PERIOD);
        test = 1'b1;
        #(PERIOD);
        test = 1'b0;
        #((CYCLES_AFTER - 2) * PERIOD);

        checking = 0;
        $display("checked HOLD and RECORD at %0d instants", instants);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
