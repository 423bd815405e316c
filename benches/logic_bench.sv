`timescale 1ns / 100ps

module logic_bench;

    localparam int SETUP_CLOCKS = 16;
    localparam int INTEGRATE_CLOCKS = 64;
    localparam int SHIFT_CLOCKS = 9;
    localparam int MAX_DEINTEGRATE_CLOCKS = 255;
    localparam int LSB_UNIT = 18;
    localparam int MASTER = 19;
    localparam int CLOCK_LIMIT = 50000;
    localparam int REPORT_LIMIT = 20;
    localparam int NO_POSITION = -100;
    localparam real COMPARATOR_DELAY = 3.0;

    typedef enum {NONE, SETUP, INTEGRATE, DEINTEGRATE, SHIFT} phase_t;

    `include "logic_dut.svh"

    int seed = 7;
    int clocks = 0;
    int checks = 0;
    int failures = 0;
    bit checking = 0;

    // reference model
    bit        test_first = 0;
    bit        test_second = 0;
    int        low_clocks = 2;
    bit [7:0]  code;
    bit        running = 0;
    int        tick;
    phase_t    phase = NONE;
    int        phase_clock;
    int        unit;
    int        trip;
    int        count;
    int        deintegrate_clocks;
    int        completed = 0;
    bit [19:0] model_data = '0;
    bit [15:0] model_tsel = '0;
    bit        model_irst = 1;
    bit        model_sdo = 0;
    int        launch_low;
    bit [7:0]  launch_code;

    // gated clocks, and what the unit latches hold by the model
    bit        dclk_next = 1;
    bit        dclk_due = 0;
    bit        cclk_due = 0;
    bit [19:0] model_unit_data = '0;
    int        dclk_rises = 0;
    int        cclk_rises = 0;

    // stimulus plans
    int        unit_plan[$];
    int        trip_plan[$];
    int        code_sweep[$];
    bit        test_pending = 0;
    bit        test_value;
    int        test_slot;
    int        drop_position = NO_POSITION;
    int        drop_slot;

    // tester's receiver
    bit        receiving = 0;
    int        received_bits;
    bit [7:0]  frame;
    bit        last_sdo = 0;

    // the unit latches on dclk
    logic [19:0] unit_data;
    wire  [15:0] unit_tsel;
    logic [15:0] held_tsel;
    bit [255:0]  decoded = '0;
    logic [19:0] seen_data[$];
    logic [15:0] seen_tsel[$];
    int          seen_low[$];
    bit [19:0]   seen_normal[$];

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("fail at %0t: %s", $realtime, what);
        end
    endtask

    function automatic bit [19:0] decode(input bit [7:0] value);
        bit [19:0] word = '0;
        for (int k = 0; k < value[7:4]; k++)
            word[k] = 1'b1;
        word[15] = value[3];
        word[16] = value[2];
        word[17] = value[1];
        word[18] = value[0];
        return word;
    endfunction

    function automatic int position();
        if (running)
            return tick;
        if (test_second)
            return -1;
        if (test_first)
            return -2;
        return NO_POSITION;
    endfunction

    function automatic int conversion_clocks();
        return SETUP_CLOCKS + INTEGRATE_CLOCKS + deintegrate_clocks + SHIFT_CLOCKS;
    endfunction

    task automatic start_conversion();
        running = 1;
        tick = 0;
        unit = d[3:0];
        trip = trip_plan.size() ? trip_plan.pop_front() : 62;

        // count = m + 2 for a trip m clocks after the swap, clipped to 0 and 255
        count = trip + 2;
        if (count < 0)
            count = 0;
        if (count > 255)
            count = 255;
        deintegrate_clocks = count + 1;
        if (deintegrate_clocks > MAX_DEINTEGRATE_CLOCKS)
            deintegrate_clocks = MAX_DEINTEGRATE_CLOCKS;
    endtask

    task automatic name_phase();
        if (!running) begin
            phase = NONE;
            phase_clock = 0;
        end else if (tick < SETUP_CLOCKS) begin
            phase = SETUP;
            phase_clock = tick;
        end else if (tick < SETUP_CLOCKS + INTEGRATE_CLOCKS) begin
            phase = INTEGRATE;
            phase_clock = tick - SETUP_CLOCKS;
        end else if (tick < SETUP_CLOCKS + INTEGRATE_CLOCKS + deintegrate_clocks) begin
            phase = DEINTEGRATE;
            phase_clock = tick - SETUP_CLOCKS - INTEGRATE_CLOCKS;
        end else begin
            phase = SHIFT;
            phase_clock = tick - SETUP_CLOCKS - INTEGRATE_CLOCKS - deintegrate_clocks;
        end
    endtask

    // rising edge: irst and the gated clocks from the clock that ends, then the sequencer on the synchronized
    // TEST it saw
    task automatic model_rise();
        model_irst = !(phase == INTEGRATE || phase == DEINTEGRATE || phase == SHIFT);

        // a clock gate passes the clock whose enable held through the low phase before it
        cclk_due = test_second
                   && ((phase == INTEGRATE && phase_clock >= INTEGRATE_CLOCKS - 2) || phase == DEINTEGRATE);
        dclk_due = dclk_next;
        if (dclk_due)
            model_unit_data = model_data;

        if (!test_second) begin
            running = 0;
        end else if (!running) begin
            start_conversion();
        end else begin
            tick++;
            if (tick == conversion_clocks()) begin
                completed++;
                start_conversion();
            end
        end
        name_phase();

        test_second = test_first;
        test_first = test;
        if (test_second)
            low_clocks = -1;
        else if (low_clocks < 2)
            low_clocks++;
        code = d;
    endtask

    // falling edge: the word the unit latches take at the next rising edge
    task automatic model_fall();
        bit select_on = 0;
        bit unit_on = 0;
        bit lsb_on = 0;

        case (phase)
            SETUP: begin
                select_on = phase_clock >= 1;
                unit_on = phase_clock >= 2;
            end
            INTEGRATE: begin
                select_on = 1;
                unit_on = 1;
            end
            DEINTEGRATE: begin
                select_on = 1;
                lsb_on = 1;
            end
            SHIFT: select_on = phase_clock == 0;
            default: ;
        endcase

        if (test_second) begin
            model_data = '0;
            model_tsel = '0;
            if (unit_on && unit > 0) begin
                model_data[unit - 1] = 1'b1;
                model_data[MASTER] = 1'b1;
            end
            model_data[LSB_UNIT] = lsb_on;
            if (select_on) begin
                model_tsel[15] = 1'b1;
                if (unit > 0)
                    model_tsel[unit - 1] = 1'b1;
            end
        end else begin
            model_data = low_clocks >= 2 ? decode(code) : '0;
            if (low_clocks >= 1)
                model_tsel = '0;
        end

        model_sdo = phase == SHIFT && (phase_clock == 0 || count[8 - phase_clock]);

        // dclk every clock in normal mode, and in test mode for unit bits the latches do not hold
        dclk_next = !test_second || model_data != model_unit_data;
        launch_low = test_second ? -1 : low_clocks;
        launch_code = code;
    endtask

    // a tester sampling SDO on rising edges: a 1 after a 0 starts a frame of eight bits
    task automatic receive();
        bit frame_done = 0;
        bit frame_due = running && phase == SHIFT && phase_clock == SHIFT_CLOCKS - 1;
        int frame_count = count;

        if (receiving) begin
            frame = {frame[6:0], sdo === 1'b1};
            received_bits++;
            if (received_bits == 8) begin
                receiving = 0;
                frame_done = 1;
            end
        end else if (!last_sdo && sdo === 1'b1) begin
            receiving = 1;
            received_bits = 0;
        end
        last_sdo = sdo === 1'b1;

        if (checking && (frame_due || frame_done))
            check(frame_due && frame_done && frame == frame_count,
                  $sformatf("SDO frame %0d (complete %b), expected count %0d (due %b)",
                            frame, frame_done, frame_count, frame_due));
    endtask

    task automatic compare(input string moment);
        if (checking)
            check(data === model_data && tsel === model_tsel && irst === model_irst && sdo === model_sdo,
                  $sformatf("%s: data %h tsel %h irst %b sdo %b, model %h %h %b %b", moment,
                            data, tsel, irst, sdo, model_data, model_tsel, model_irst, model_sdo));
    endtask

    // high phase: each gated clock high exactly when due; low phase: both low, one rise at most, and only if due
    task automatic check_clocks(input bit high);
        if (checking && high)
            check(dclk === dclk_due && cclk === cclk_due,
                  $sformatf("%s clock %0d, high phase: dclk %b cclk %b, due %b %b", phase.name(), phase_clock,
                            dclk, cclk, dclk_due, cclk_due));
        if (checking && !high)
            check(dclk === 1'b0 && cclk === 1'b0 && dclk_rises == dclk_due && cclk_rises == cclk_due,
                  $sformatf("%s clock %0d, low phase: dclk %b cclk %b, rises %0d %0d, due %b %b", phase.name(),
                            phase_clock, dclk, cclk, dclk_rises, cclk_rises, dclk_due, cclk_due));
        if (!high) begin
            dclk_rises = 0;
            cclk_rises = 0;
        end
    endtask

    // as the latches close: they hold the model's bits, a tsel, which reaches the steering gates unlatched,
    // moves only while its unit's latched bit is 0, and no unit outside the test steers out
    task automatic check_latched();
        logic [15:0] unit_bits;

        if (checking && clocks > 5) begin
            check(unit_data === model_unit_data && unit_tsel === model_tsel,
                  $sformatf("latches hold data %h, tsel %h, model %h %h", unit_data, unit_tsel,
                            model_unit_data, model_tsel));
            unit_bits = {unit_data[18], unit_data[14:0]};
            if (unit_tsel !== held_tsel)
                check((unit_bits & (unit_tsel ^ held_tsel)) == '0,
                      $sformatf("tsel %h to %h with latched unit bits %h", held_tsel, unit_tsel, unit_bits));
            if (unit_tsel !== '0)
                check((unit_bits & ~unit_tsel) == '0 && unit_data[17:15] == 3'b000,
                      $sformatf("data %h outside tsel %h", unit_data, unit_tsel));
            if (launch_low >= 2 && unit_data === decode(launch_code))
                decoded[launch_code] = 1'b1;
        end
        held_tsel = unit_tsel;
        seen_data.push_back(unit_data);
        seen_tsel.push_back(unit_tsel);
        seen_low.push_back(launch_low);
        seen_normal.push_back(decode(launch_code));
    endtask

    // the comparator's decision: high until the trip, m clocks after the swap, from the last 8 clocks of
    // integration to the end of the conversion; elsewhere random
    function automatic bit decision();
        int swap_tick = SETUP_CLOCKS + INTEGRATE_CLOCKS + 1;

        if (running && tick >= SETUP_CLOCKS + INTEGRATE_CLOCKS - 8)
            return tick - swap_tick < trip;
        return $random(seed);
    endfunction

    // the comparator decides a few nanoseconds after each falling edge of cclk and holds its decision otherwise
    always @(negedge cclk)
        cmp <= #COMPARATOR_DELAY decision();

    // the unit latches, transparent while dclk is high; the selects pass unlatched
    always @(dclk, data)
        if (dclk === 1'b1)
            unit_data = data;
        else if (dclk !== 1'b0)
            unit_data = 'x;

    assign unit_tsel = tsel;

    always @(posedge dclk)
        dclk_rises++;

    always @(posedge cclk)
        cclk_rises++;

    // random codes with at least one thermometer unit, and the planned unit on the edge that starts setup
    task automatic drive_d();
        if (code_sweep.size()) begin
            d = code_sweep.pop_front();
        end else begin
            d = $random(seed);
            if (d[7:4] == 4'd0)
                d[7:4] = 4'd9;
            if ((test_second && !running) || (running && tick == conversion_clocks() - 1))
                d[3:0] = unit_plan.size() ? unit_plan.pop_front() : 7;
        end
    endtask

    // TEST changes in one of five slots: just after the rising edge, a quarter period, with the falling
    // edge, three quarters, and just before the next rising edge
    task automatic move_test(input int slot);
        if (test_pending && test_slot == slot) begin
            test = test_value;
            test_pending = 0;
        end
    endtask

    task automatic schedule_test(input bit value, input int slot);
        test_pending = 1;
        test_value = value;
        test_slot = slot;
    endtask

    task automatic cycle();
        clocks++;
        if (clocks > CLOCK_LIMIT)
            $fatal(1, "clock limit of %0d reached", CLOCK_LIMIT);

        receive();
        clk = 1'b1;
        model_rise();
        if (!running)
            receiving = 0;
        if (drop_position != NO_POSITION && position() == drop_position) begin
            schedule_test(0, drop_slot);
            drop_position = NO_POSITION;
        end

        #0.5 move_test(0);
        #9.5 drive_d();
        #2.5 move_test(1);
        #11.5 compare("before the falling edge");
        check_clocks(1);
        check_latched();
        #1 clk = 1'b0;
        model_fall();
        move_test(2);
        #12.5 move_test(3);
        #11.5 compare("before the rising edge");
        check_clocks(0);
        #0.5 move_test(4);
        #0.5;
    endtask

    task automatic run_until_conversions(input int total);
        while (completed < total)
            cycle();
    endtask

    // TEST falls so that the last word launched in test mode is the one of target tick
    task automatic leave_at(input int target, input int raise_slot, input int drop_slot_choice, input int unit_choice);
        int first;
        bit [15:0] held;

        unit_plan = '{unit_choice};
        trip_plan = '{40};
        schedule_test(1, raise_slot);
        drop_position = target - 1;
        drop_slot = drop_slot_choice;
        seen_data.delete();
        seen_tsel.delete();
        seen_low.delete();
        seen_normal.delete();
        cycle();
        while (test === 1'b1 || test_pending || drop_position != NO_POSITION)
            cycle();
        repeat (6)
            cycle();

        first = -1;
        foreach (seen_low[k])
            if (first < 0 && seen_low[k] == 0)
                first = k;
        check(first > 0 && first + 2 < seen_low.size(), $sformatf("no exit seen for tick %0d", target));
        if (first > 0 && first + 2 < seen_low.size()) begin
            held = seen_tsel[first - 1];
            check(seen_data[first] === '0 && seen_tsel[first] === held
                  && seen_data[first + 1] === '0 && seen_tsel[first + 1] === '0,
                  $sformatf("exit at tick %0d: unit bits %h then %h, tsel %h then %h then %h",
                            target, seen_data[first], seen_data[first + 1], held,
                            seen_tsel[first], seen_tsel[first + 1]));
            check(seen_data[first + 2] === seen_normal[first + 2] && seen_normal[first + 2] != '0
                  && seen_tsel[first + 2] === '0,
                  $sformatf("exit at tick %0d: data %h after the tsels cleared, normal code %h",
                            target, seen_data[first + 2], seen_normal[first + 2]));
        end
    endtask

    initial begin
        int deintegrate;
        int shift;
        int targets[$];

        $timeformat(-9, 1, " ns", 0);

        // power-up with TEST low, as the datasheet asks
        repeat (4)
            cycle();
        checking = 1;

        // every code, ascending and then scrambled
        for (int k = 0; k < 256; k++)
            code_sweep.push_back(k);
        for (int k = 0; k < 256; k++)
            code_sweep.push_back((k * 157 + 91) % 256);
        repeat (514)
            cycle();
        check(&decoded, $sformatf("codes decoded and checked: %0d of 256", $countones(decoded)));

        // conversions, counts 64, 0, clipped 255, 2, 254, 1, clipped 255, 32, 96, 3
        unit_plan = '{7, 1, 15, 0, 3, 9, 12, 5, 8, 14};
        trip_plan = '{62, -5, 253, 0, 252, -1, 400, 30, 94, 1};
        schedule_test(1, 0);
        run_until_conversions(10);
        schedule_test(0, 3);
        repeat (8)
            cycle();

        // leaving test mode in the first clock and in each phase, trip 40 so de-integration lasts 43 clocks
        deintegrate = SETUP_CLOCKS + INTEGRATE_CLOCKS;
        shift = deintegrate + 43;
        targets = '{-1, 0, 1, 2, 3, 15, 16, 17, 56, 79, deintegrate, deintegrate + 1, deintegrate + 2,
                    shift - 1, shift, shift + 1, shift + 4, shift + 8};
        foreach (targets[k])
            leave_at(targets[k], k % 5, (k + 2) % 5, 1 + (k * 4) % 15);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
