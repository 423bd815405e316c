module mitcas_logic (
    input  logic        clk,
    input  logic        test,
    input  logic [7:0]  d,
    input  logic        cmp,
    output logic [19:0] data,
    output logic [15:0] tsel,
    output logic        irst,
    output logic        sdo,
    output logic        dclk,
    output logic        cclk
);

    typedef enum logic [2:0] {
        IDLE        = 3'd0,
        SETUP       = 3'd1,
        INTEGRATE   = 3'd2,
        DEINTEGRATE = 3'd3,
        SHIFT       = 3'd4
    } phase_t;

    localparam int MASTER = 19;
    localparam int LSB_UNIT = 18;

    logic       test_meta, test_sync;
    logic [1:0] quiet;
    logic       cmp_sync;
    logic [7:0] code;
    phase_t     phase;
    logic [5:0] timer;
    logic [7:0] count;
    logic [3:0] unit;

    // input registers
    // test passes two flops because the tester may drive it asynchronously
    always_ff @(posedge clk) begin
        test_meta <= test;
        test_sync <= test_meta;
        cmp_sync  <= cmp;
        code      <= d;
    end

    // exit counter
    always_ff @(posedge clk)
        quiet <= test_sync ? 2'b00 : {quiet[0], 1'b1};

    // sequencer
    always_ff @(posedge clk) begin
        if (!test_sync) begin
            phase <= IDLE;
            timer <= '0;
            count <= '0;
            unit  <= '0;
        end else begin
            case (phase)
                IDLE: begin
                    phase <= SETUP;
                    timer <= '0;
                    unit  <= d[3:0];
                end

                SETUP: begin
                    timer <= timer + 6'd1;
                    if (timer == 6'd15) begin
                        phase <= INTEGRATE;
                        timer <= '0;
                    end
                end

                INTEGRATE: begin
                    timer <= timer + 6'd1;
                    count <= '0;
                    if (timer == 6'd63) begin
                        phase <= DEINTEGRATE;
                        timer <= '0;
                    end
                end

                DEINTEGRATE: begin
                    if (!cmp_sync) begin
                        phase <= SHIFT;
                    end else begin
                        count <= count + 8'd1;
                        if (count == 8'd254)
                            phase <= SHIFT;
                    end
                end

                SHIFT: begin
                    timer <= timer + 6'd1;
                    if (timer != 6'd0)
                        count <= {count[6:0], 1'b0};
                    if (timer == 6'd8) begin
                        phase <= SETUP;
                        timer <= '0;
                        unit  <= d[3:0];
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

    // normal decode
    logic [14:0] thermometer;
    logic [19:0] normal_data;
    for (genvar k = 0; k < 15; k++)
        assign thermometer[k] = code[7:4] > k;
    assign normal_data = {1'b0, code[0], code[1], code[2], code[3], thermometer};

    // test decode
    logic        unit_on, lsb_on, select_on;
    logic [14:0] unit_hot;
    logic [19:0] test_data;
    logic [15:0] test_select;
    always_comb begin
        unit_on   = (phase == SETUP && timer >= 6'd2) || phase == INTEGRATE;
        lsb_on    = phase == DEINTEGRATE;
        select_on = (phase == SETUP && timer >= 6'd1) || phase == INTEGRATE
                    || phase == DEINTEGRATE || (phase == SHIFT && timer == 6'd0);

        for (int k = 0; k < 15; k++)
            unit_hot[k] = unit == k + 1;

        test_data = '0;
        test_data[14:0] = unit_on ? unit_hot : '0;
        test_data[LSB_UNIT] = lsb_on;
        test_data[MASTER] = unit_on && unit != 4'd0;

        test_select = select_on ? {1'b1, unit_hot} : '0;
    end

    // output launch on the falling edge
    // after test falls the data clear first, the tsels one clock later and
    // normal codes return one clock after that, so no tsel edge moves current
    always_ff @(negedge clk) begin
        if (test_sync) begin
            data <= test_data;
            tsel <= test_select;
        end else begin
            data <= quiet[1] ? normal_data : '0;
            tsel <= quiet[0] ? '0 : tsel;
        end
        sdo <= phase == SHIFT && (timer == 6'd0 || count[7]);
    end

    // irst on the rising edge
    // irst is launched with the latch edge, one clock after its phase as the
    // data are, so the integration window is exactly 64 periods; it is held
    // inverted so that the zero state of every flop has the integrator in reset
    logic integrating;
    always_ff @(posedge clk)
        integrating <= phase == INTEGRATE || phase == DEINTEGRATE || phase == SHIFT;
    assign irst = !integrating;

    // gated clocks
    // dclk runs every clock in normal mode and in test mode only on the edges
    // that take new unit bits, so the integration sees no driver edge; the
    // selects reach the drivers unlatched and move only while their bit is 0.
    // The enable comes from the falling edge that launches the bits
    logic dclk_enable;
    always_ff @(negedge clk)
        dclk_enable <= !test_sync || test_data != data;

    sky130_fd_sc_hd__dlclkp_4 dclk_gate (.CLK(clk), .GATE(dclk_enable), .GCLK(dclk));

    // cclk runs through de-integration only; it starts two clocks ahead, so the
    // decision that the first count test reads was taken in this conversion
    logic cclk_enable;
    assign cclk_enable = test_sync && ((phase == INTEGRATE && timer >= 6'd62) || phase == DEINTEGRATE);

    sky130_fd_sc_hd__dlclkp_1 cclk_gate (.CLK(clk), .GATE(cclk_enable), .GCLK(cclk));

endmodule
