`timescale 1ns / 100ps

module logic_reset;

    localparam int RESET_CLOCKS = 4;
    localparam int OUTPUT_BITS = 40;
    localparam int REPORT_LIMIT = 10;

    `include "logic_dut.svh"

    int seed = 11;
    int reset_clocks = RESET_CLOCKS;
    int checked_bits = 0;
    int unknown_bits = 0;
    int reports = 0;

    function automatic int unknown(input logic [OUTPUT_BITS - 1:0] word);
        int total = 0;
        for (int k = 0; k < OUTPUT_BITS; k++)
            if (word[k] !== 1'b0 && word[k] !== 1'b1)
                total++;
        return total;
    endfunction

    task automatic inspect(input string moment);
        int found = unknown({data, tsel, irst, sdo, dclk, cclk});

        checked_bits += OUTPUT_BITS;
        unknown_bits += found;
        if (found && reports++ < REPORT_LIMIT)
            $display("%0d unknown at %0t %s: data %b tsel %b irst %b sdo %b dclk %b cclk %b", found, $realtime,
                     moment, data, tsel, irst, sdo, dclk, cclk);
    endtask

    // d changes after the rising edge; outputs are read just before each edge
    task automatic cycle(input bit inspected);
        clk = 1'b1;
        #10 d = $random(seed);
        #14 if (inspected)
            inspect("before the falling edge");
        #1 clk = 1'b0;
        #24 if (inspected)
            inspect("before the rising edge");
        #1;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        void'($value$plusargs("reset_clocks=%d", reset_clocks));

        // flops start unknown, or the test proves nothing
        #1 if (unknown({data, tsel, irst, sdo, dclk, cclk}) == 0)
            $fatal(1, "every output known before the first clock edge");
        #24;

        // TEST low for the datasheet's clocks, d all ones so an unknown select shows
        repeat (reset_clocks - 1) begin
            clk = 1'b1;
            #25 clk = 1'b0;
            #25;
        end
        clk = 1'b1;
        #25 clk = 1'b0;
        #24 inspect("after the reset clocks");
        #1;

        // normal codes, one conversion with a comparator trip, then back to normal codes
        repeat (16)
            cycle(1);
        test = 1'b1;
        repeat (110)
            cycle(1);
        cmp = 1'b0;
        repeat (100)
            cycle(1);
        test = 1'b0;
        repeat (8)
            cycle(1);

        $display("unknown_bits = %0d", unknown_bits);
        $display("checked_bits = %0d", checked_bits);
        $finish;
    end

endmodule
