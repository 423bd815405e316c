    logic        clk = 1'b0;
    logic        test = 1'b0;
    logic [7:0]  d = 8'hff;
    logic        cmp = 1'b1;
    wire  [19:0] data;
    wire  [15:0] tsel;
    wire         irst;
    wire         sdo;
    wire         dclk;
    wire         cclk;

    // the synthesised netlist splits every bus into bits
`ifdef NETLIST
    mitcas_logic dut (
        .clk(clk), .test(test), .cmp(cmp), .irst(irst), .sdo(sdo), .dclk(dclk), .cclk(cclk),
        .\d[0] (d[0]), .\d[1] (d[1]), .\d[2] (d[2]), .\d[3] (d[3]),
        .\d[4] (d[4]), .\d[5] (d[5]), .\d[6] (d[6]), .\d[7] (d[7]),
        .\data[0] (data[0]), .\data[1] (data[1]), .\data[2] (data[2]), .\data[3] (data[3]),
        .\data[4] (data[4]), .\data[5] (data[5]), .\data[6] (data[6]), .\data[7] (data[7]),
        .\data[8] (data[8]), .\data[9] (data[9]), .\data[10] (data[10]), .\data[11] (data[11]),
        .\data[12] (data[12]), .\data[13] (data[13]), .\data[14] (data[14]), .\data[15] (data[15]),
        .\data[16] (data[16]), .\data[17] (data[17]), .\data[18] (data[18]), .\data[19] (data[19]),
        .\tsel[0] (tsel[0]), .\tsel[1] (tsel[1]), .\tsel[2] (tsel[2]), .\tsel[3] (tsel[3]),
        .\tsel[4] (tsel[4]), .\tsel[5] (tsel[5]), .\tsel[6] (tsel[6]), .\tsel[7] (tsel[7]),
        .\tsel[8] (tsel[8]), .\tsel[9] (tsel[9]), .\tsel[10] (tsel[10]), .\tsel[11] (tsel[11]),
        .\tsel[12] (tsel[12]), .\tsel[13] (tsel[13]), .\tsel[14] (tsel[14]), .\tsel[15] (tsel[15])
    );
`else
    mitcas_logic dut (.*);
`endif
