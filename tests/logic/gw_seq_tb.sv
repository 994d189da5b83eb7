// -----------------------------------------------------------------------------
// gw_seq_tb.sv    self-checking testbench of the sequencer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gw_seq_tb;

    // =========================================================================
    // Expected timing
    // =========================================================================
    // Every tone edge and every input change falls halfway between rising
    // clock edges, so each delay below is exact.

    localparam int CLOCK_NS       = 1000;
    localparam int SETTLE_CLOCKS  = 40;
    localparam int REARM_CLOCKS   = 32;
    localparam int WAKE_PERIODS   = 16;
    localparam int HIGH_25K       = 50;
    localparam int HIGH_100K      = 12;

    localparam int BIAS_NS        = 30500;
    localparam int TRACK_NS       = 15000;

    localparam int RELEASE_TO_PWR = 1500;
    localparam int READY_TO_ARM   = (SETTLE_CLOCKS + 2) * CLOCK_NS - 500;
    localparam int INPUT_TO_STATE = 2500;
    localparam int RANGE_TO_ARM   = (SETTLE_CLOCKS + 3) * CLOCK_NS - 500;

    // =========================================================================
    // Sequencer
    // =========================================================================

    logic clk;
    logic rst_n;
    logic ready;
    logic det;
    logic range;
    logic pwr;
    logic arm;
    logic wake;

    gw_seq dut (
        .clk   (clk),
        .rst_n (rst_n),
        .ready (ready),
        .det   (det),
        .range (range),
        .pwr   (pwr),
        .arm   (arm),
        .wake  (wake)
    );

    // =========================================================================
    // Clock, stopped while clock_on is low
    // =========================================================================

    logic clock_on;

    initial clk = 1'b0;

    always begin
        #(CLOCK_NS / 2) clk = clock_on;
        #(CLOCK_NS / 2) clk = 1'b0;
    end

    // =========================================================================
    // Channel model
    // =========================================================================
    // ready follows pwr after the bias settles. det is the comparator's view of
    // the tone, forced low while arm is low as in gw_detect. blind stands for
    // a held valley left below bp by a level step: det then stays high until
    // arm has been low for the tracking time and rises again.

    int      ready_delay_ns;
    logic    ready_drop;
    logic    bias_ready;
    realtime pwr_rose;

    logic    tone;
    logic    blind;
    logic    gate_det;
    realtime arm_fell;

    always @(posedge pwr) pwr_rose = $realtime;

    always #100 bias_ready = (pwr === 1'b1) && ($realtime - pwr_rose >= ready_delay_ns);

    assign ready = bias_ready & ~ready_drop;
    assign det   = (arm | ~gate_det) & (tone | blind);

    always @(negedge arm) arm_fell = $realtime;

    always @(posedge arm) begin
        if (blind && ($realtime - arm_fell >= TRACK_NS)) blind = 1'b0;
    end

    // =========================================================================
    // Monitors
    // =========================================================================

    int      arm_drops;
    realtime arm_rose;
    realtime wake_rose;

    always @(negedge arm) begin
        if (rst_n === 1'b1) arm_drops++;
    end

    always @(posedge arm)  arm_rose  = $realtime;
    always @(posedge wake) wake_rose = $realtime;

    // =========================================================================
    // Checks
    // =========================================================================

    int    failures;
    int    checks;
    int    cases;
    string case_name;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL  %-34s %s", case_name, what);
        end
    endtask

    function automatic string us(input realtime t);
        if (t < 0.0) return "none";
        return $sformatf("%0.1f us", t / 1000.0);
    endfunction

    // =========================================================================
    // Tone sequences
    // =========================================================================
    // A sequence is a list of pulses, each given by its gap from the previous
    // rise and its high time. play records the time of every rise.

    int      gap_ns  [0:255];
    int      high_ns [0:255];
    int      steps;
    realtime rise_at [0:255];
    int      rises;

    task automatic clear_sequence;
        steps = 0;
    endtask

    task automatic add_pulse(input int gap, input int high);
        gap_ns[steps]  = gap;
        high_ns[steps] = high;
        steps++;
    endtask

    task automatic add_tone(input int count, input int period_clocks, input int high_clocks);
        for (int i = 0; i < count; i++)
            add_pulse(period_clocks * CLOCK_NS, high_clocks * CLOCK_NS);
    endtask

    task automatic play;
        realtime next;
        next  = $realtime;
        rises = 0;
        for (int i = 0; i < steps; i++) begin
            next = next + gap_ns[i];
            check(next > $realtime, $sformatf("pulse %0d of the sequence overlaps the one before", i));
            wait_until(next);
            tone           = 1'b1;
            rise_at[rises] = $realtime;
            rises++;
            #(high_ns[i]);
            tone = 1'b0;
        end
    endtask

    // =========================================================================
    // Steps of a case
    // =========================================================================

    task automatic wait_clocks(input int count);
        #(count * CLOCK_NS);
    endtask

    task automatic to_mid_cycle;
        #((CLOCK_NS - ($time % CLOCK_NS)) % CLOCK_NS);
    endtask

    task automatic wait_until(input realtime t);
        if (t > $realtime) #(t - $realtime);
    endtask

    task automatic power_down;
        rst_n      = 1'b0;
        tone       = 1'b0;
        blind      = 1'b0;
        ready_drop = 1'b0;
    endtask

    task automatic begin_case(input string name, input bit range_value);
        case_name      = name;
        cases++;
        power_down;
        gate_det       = 1'b1;
        clock_on       = 1'b1;
        range          = range_value;
        ready_delay_ns = BIAS_NS;
        wait_clocks(5);
        to_mid_cycle;
        check(pwr === 1'b0 && arm === 1'b0 && wake === 1'b0, "outputs low in power-down");
    endtask

    task automatic release_reset;
        realtime released;
        to_mid_cycle;
        rst_n     = 1'b1;
        released  = $realtime;
        wake_rose = -1.0;
        arm_drops = 0;
        wait_clocks(3);
        check(pwr === 1'b1 && pwr_rose == released + RELEASE_TO_PWR,
              $sformatf("pwr rose at %s after release, expected %s", us(pwr_rose - released), us(RELEASE_TO_PWR)));
    endtask

    task automatic await_arm(input realtime expected);
        wait_until(expected - 500);
        check(arm === 1'b0, $sformatf("arm high early, rose at %s, expected %s", us(arm_rose), us(expected)));
        wait_until(expected + 500);
        check(arm === 1'b1 && arm_rose == expected,
              $sformatf("arm rose at %s, expected %s", us(arm_rose), us(expected)));
    endtask

    task automatic power_up(input string name, input bit range_value);
        begin_case(name, range_value);
        release_reset;
        await_arm(pwr_rose + ready_delay_ns + READY_TO_ARM);
        to_mid_cycle;
        wait_clocks(3);
    endtask

    task automatic expect_wake(input int index);
        wait_clocks(5);
        if (index < 0) begin
            check(wake === 1'b0 && wake_rose < 0.0,
                  $sformatf("wake rose at %s, expected none", us(wake_rose)));
        end else begin
            check(wake === 1'b1 && wake_rose > rise_at[index] + 2 * CLOCK_NS
                                && wake_rose <= rise_at[index] + 3 * CLOCK_NS,
                  $sformatf("wake at %s, expected 2 to 3 clocks after rise %0d at %s",
                            us(wake_rose), index, us(rise_at[index])));
        end
    endtask

    task automatic tone_to_wake(input int period_clocks, input int high_clocks);
        clear_sequence;
        add_tone(WAKE_PERIODS + 1, period_clocks, high_clocks);
        play;
        expect_wake(WAKE_PERIODS);
    endtask

    task automatic end_case(input int expected_drops);
        check(arm_drops == expected_drops,
              $sformatf("arm fell %0d times, expected %0d", arm_drops, expected_drops));
    endtask

    // =========================================================================
    // Cases
    // =========================================================================

    // sixteen periods of one length, high for half of each
    task automatic window_case(input string name, input bit range_value, input int period, input bit accepted);
        power_up(name, range_value);
        clear_sequence;
        add_tone(accepted ? WAKE_PERIODS + 1 : WAKE_PERIODS + 8, period, period / 2);
        play;
        expect_wake(accepted ? WAKE_PERIODS : -1);
        end_case(0);
    endtask

    // exactly count periods and no more
    task automatic run_length_case(input string name, input bit range_value, input int period, input int count);
        power_up(name, range_value);
        clear_sequence;
        add_tone(count + 1, period, period / 2);
        play;
        expect_wake(count >= WAKE_PERIODS ? WAKE_PERIODS : -1);
        end_case(0);
    endtask

    // Good periods, a disturbance, then sixteen good periods. With one gap the
    // tone keeps its high time. Two gaps split one period with an extra edge,
    // and the pulse before it is shortened to leave room.
    task automatic disturbed_case(input string name, input bit range_value, input int period,
                                  input int gap_a, input int gap_b);
        int restart;
        power_up(name, range_value);
        clear_sequence;
        add_tone(8, period, period / 2);
        add_pulse(period * CLOCK_NS, (gap_b > 0 ? gap_a / 2 : period / 2) * CLOCK_NS);
        restart = 9;
        if (gap_b > 0) begin
            add_pulse(gap_a * CLOCK_NS, (gap_a / 2) * CLOCK_NS);
            add_pulse(gap_b * CLOCK_NS, (gap_b / 2) * CLOCK_NS);
            restart = 10;
        end else begin
            add_pulse(gap_a * CLOCK_NS, (period / 2) * CLOCK_NS);
        end
        add_tone(WAKE_PERIODS, period, period / 2);
        play;
        expect_wake(restart + WAKE_PERIODS);
        end_case(0);
    endtask

    // no edge before the window closes: the count clears at the close
    task automatic window_close_case(input string name, input bit range_value, input int period);
        realtime last;
        int      longest;
        longest = range_value ? HIGH_100K : HIGH_25K;
        power_up(name, range_value);
        clear_sequence;
        add_tone(10, period, period / 2);
        play;
        last = rise_at[rises - 1];
        wait_until(last + (longest + 2) * CLOCK_NS);
        check(dut.count == 5'd9, $sformatf("count %0d before the window closed, expected 9", dut.count));
        wait_until(last + (longest + 4) * CLOCK_NS);
        check(dut.count == '0, $sformatf("count %0d after the window closed, expected 0", dut.count));
        end_case(0);
    endtask

    // seeded jitter on every rise, inside the window
    task automatic jitter_case(input string name, input bit range_value, input int period, input int jitter_ns);
        int seed;
        int offset;
        int last_offset;
        power_up(name, range_value);
        seed        = 7;
        last_offset = 0;
        clear_sequence;
        for (int i = 0; i < WAKE_PERIODS + 4; i++) begin
            offset = $random(seed) % (jitter_ns + 1);
            // A rise on a clock edge would race the synchroniser.
            if ((offset + CLOCK_NS * 10) % CLOCK_NS == CLOCK_NS / 2) offset++;
            add_pulse(period * CLOCK_NS + offset - last_offset, (period / 2) * CLOCK_NS);
            last_offset = offset;
        end
        play;
        expect_wake(WAKE_PERIODS);
        end_case(0);
    endtask

    // det held high by a pulse of a given length, then a normal tone
    task automatic held_high_case(input string name, input bit range_value, input int period,
                                  input int high_clocks, input bit expect_drop);
        realtime rise;
        int      longest;
        longest = range_value ? HIGH_100K : HIGH_25K;
        power_up(name, range_value);
        rise = $realtime;
        tone = 1'b1;
        wait_clocks(high_clocks);
        tone = 1'b0;
        wait_until(rise + (longest + 4) * CLOCK_NS);
        if (expect_drop) begin
            check(arm_drops == 1 && arm_fell == rise + (longest + 3) * CLOCK_NS - 500,
                  $sformatf("arm fell at %s after det rose, expected %s",
                            us(arm_fell - rise), us((longest + 3) * CLOCK_NS - 500)));
            wait_until(arm_fell + REARM_CLOCKS * CLOCK_NS + 500);
            check(arm === 1'b1 && arm_rose == arm_fell + REARM_CLOCKS * CLOCK_NS,
                  $sformatf("arm low for %s, expected %s", us(arm_rose - arm_fell), us(REARM_CLOCKS * CLOCK_NS)));
        end else begin
            check(arm === 1'b1 && arm_drops == 0, "arm fell after a pulse inside the window");
        end
        to_mid_cycle;
        clear_sequence;
        add_tone(WAKE_PERIODS + 1, period, period / 2);
        play;
        expect_wake(WAKE_PERIODS);
        end_case(expect_drop ? 1 : 0);
    endtask

    // a level step blinds the detector on what would be the next rise
    task automatic blind_case(input string name, input bit range_value, input int period, input bit woken);
        realtime step;
        int      longest;
        int      pulses;
        longest = range_value ? HIGH_100K : HIGH_25K;
        pulses  = woken ? WAKE_PERIODS + 1 : 6;
        power_up(name, range_value);
        clear_sequence;
        add_tone(pulses, period, period / 2);
        play;
        wait_until(rise_at[rises - 1] + period * CLOCK_NS);
        blind = 1'b1;
        step  = $realtime;
        wait_until(step + (longest + 2) * CLOCK_NS);
        check(arm === 1'b1 && dut.count == (woken ? WAKE_PERIODS : pulses),
              $sformatf("count %0d before the re-acquisition, expected %0d",
                        dut.count, woken ? WAKE_PERIODS : pulses));
        wait_until(step + (longest + 3) * CLOCK_NS);
        check(arm === 1'b0 && arm_fell == step + (longest + 3) * CLOCK_NS - 500,
              $sformatf("arm fell at %s after the step, expected %s",
                        us(arm_fell - step), us((longest + 3) * CLOCK_NS - 500)));
        check(dut.count == '0 && dut.started == 1'b0 && dut.period == '0,
              "count, started and period not cleared with arm");
        check(wake === woken, "wake changed by the re-acquisition");
        wait_until(arm_fell + REARM_CLOCKS * CLOCK_NS + 500);
        check(arm === 1'b1 && arm_rose == arm_fell + REARM_CLOCKS * CLOCK_NS,
              $sformatf("arm low for %s, expected %s", us(arm_rose - arm_fell), us(REARM_CLOCKS * CLOCK_NS)));
        check(blind === 1'b0, "detector still blind after arm rose again");
        if (!woken) begin
            to_mid_cycle;
            wait_clocks(2);
            clear_sequence;
            add_tone(WAKE_PERIODS + 1, period, period / 2);
            play;
            expect_wake(WAKE_PERIODS);
        end else begin
            wait_clocks(100);
            check(wake === 1'b1, "wake fell after the re-acquisition");
        end
        end_case(1);
    endtask

    // range changed halfway through a count
    task automatic range_case(input string name, input bit first_range, input int first_period,
                              input int second_period);
        realtime change;
        power_up(name, first_range);
        clear_sequence;
        add_tone(10, first_period, first_period / 2);
        play;
        wait_clocks(3);
        to_mid_cycle;
        check(dut.count == 5'd9, $sformatf("count %0d before the range change, expected 9", dut.count));
        range  = ~first_range;
        change = $realtime;
        wait_until(change + INPUT_TO_STATE + 500);
        check(arm === 1'b0 && arm_fell == change + INPUT_TO_STATE,
              $sformatf("arm fell at %s after the range change, expected %s",
                        us(arm_fell - change), us(INPUT_TO_STATE)));
        check(dut.count == '0, "count kept across the range change");
        await_arm(change + RANGE_TO_ARM);
        to_mid_cycle;
        wait_clocks(3);
        clear_sequence;
        add_tone(WAKE_PERIODS + 1, second_period, second_period / 2);
        play;
        expect_wake(WAKE_PERIODS);
        end_case(1);
    endtask

    // =========================================================================
    // Sequence of cases
    // =========================================================================

    initial begin
        failures = 0;
        checks   = 0;
        cases    = 0;
        clock_on = 1'b0;
        gate_det = 1'b1;
        range    = 1'b0;
        ready_delay_ns = BIAS_NS;
        power_down;
        wait_clocks(3);

        // window bounds, 25 kHz range
        window_case("25k period 40", 1'b0, 40, 1'b1);
        window_case("25k period 30", 1'b0, 30, 1'b1);
        window_case("25k period 29", 1'b0, 29, 1'b0);
        window_case("25k period 50", 1'b0, 50, 1'b1);
        window_case("25k period 51", 1'b0, 51, 1'b0);

        // window bounds, 100 kHz range
        window_case("100k period 10", 1'b1, 10, 1'b1);
        window_case("100k period 8", 1'b1, 8, 1'b1);
        window_case("100k period 7", 1'b1, 7, 1'b0);
        window_case("100k period 12", 1'b1, 12, 1'b1);
        window_case("100k period 13", 1'b1, 13, 1'b0);

        // a 100 kHz tone on the 25 kHz range and the reverse
        window_case("25k range, 100 kHz tone", 1'b0, 10, 1'b0);

        // A 25 kHz tone holds det high past the 100 kHz window, so the
        // acquisition reopens on every period and never counts.
        power_up("100k range, 25 kHz tone", 1'b1);
        clear_sequence;
        add_tone(WAKE_PERIODS + 8, 40, 20);
        play;
        expect_wake(-1);
        check(arm_drops > 0, "no re-acquisition on det high for 20 clocks");

        // run length
        run_length_case("25k fifteen periods", 1'b0, 40, 15);
        run_length_case("25k sixteen periods", 1'b0, 40, 16);
        run_length_case("100k fifteen periods", 1'b1, 10, 15);
        run_length_case("100k sixteen periods", 1'b1, 10, 16);

        // a bad period in a run, a missed edge and an extra edge
        disturbed_case("25k short period in run", 1'b0, 40, 25, 0);
        disturbed_case("25k long period in run", 1'b0, 40, 55, 0);
        disturbed_case("25k missed edge", 1'b0, 40, 80, 0);
        disturbed_case("25k extra edge", 1'b0, 40, 20, 20);
        disturbed_case("25k tone stops for 5 periods", 1'b0, 40, 240, 0);
        disturbed_case("100k short period in run", 1'b1, 10, 6, 0);
        disturbed_case("100k long period in run", 1'b1, 10, 14, 0);
        disturbed_case("100k missed edge", 1'b1, 10, 20, 0);
        disturbed_case("100k extra edge", 1'b1, 10, 5, 5);
        disturbed_case("100k tone stops for 5 periods", 1'b1, 10, 60, 0);

        // window closing with no edge
        window_close_case("25k window closes", 1'b0, 40);
        window_close_case("100k window closes", 1'b1, 10);

        // jitter inside the window
        jitter_case("25k jitter 3 us", 1'b0, 40, 3000);
        jitter_case("100k jitter 0.7 us", 1'b1, 10, 700);

        // longest high time of a tone inside the window
        power_up("25k period 50 high 49", 1'b0);
        tone_to_wake(50, 49);
        end_case(0);

        power_up("100k period 12 high 11", 1'b1);
        tone_to_wake(12, 11);
        end_case(0);

        // det held high at and just past the longest period
        held_high_case("25k det high 50 clocks", 1'b0, 40, HIGH_25K, 1'b0);
        held_high_case("25k det high 51 clocks", 1'b0, 40, HIGH_25K + 1, 1'b1);
        held_high_case("100k det high 12 clocks", 1'b1, 10, HIGH_100K, 1'b0);
        held_high_case("100k det high 13 clocks", 1'b1, 10, HIGH_100K + 1, 1'b1);

        // level step while counting, and after wake
        blind_case("25k level step while counting", 1'b0, 40, 1'b0);
        blind_case("100k level step while counting", 1'b1, 10, 1'b0);
        blind_case("100k level step after wake", 1'b1, 10, 1'b1);

        // ready late, and ready falling during the settle time
        begin_case("ready 400 us after pwr", 1'b1);
        ready_delay_ns = 400500;
        release_reset;
        wait_until(pwr_rose + 300000);
        check(pwr === 1'b1 && arm === 1'b0, "arm before ready");
        await_arm(pwr_rose + ready_delay_ns + READY_TO_ARM);
        to_mid_cycle;
        tone_to_wake(10, 5);
        end_case(0);

        begin_case("ready drops during settle", 1'b0);
        release_reset;
        wait_until(pwr_rose + ready_delay_ns + 20 * CLOCK_NS);
        ready_drop = 1'b1;
        wait_clocks(3);
        ready_drop = 1'b0;
        await_arm($realtime + READY_TO_ARM);
        to_mid_cycle;
        tone_to_wake(40, 20);
        end_case(0);

        // range changed while counting, and during the settle time
        range_case("range 25k to 100k while counting", 1'b0, 40, 10);
        range_case("range 100k to 25k while counting", 1'b1, 10, 40);

        begin_case("range changed during settle", 1'b0);
        release_reset;
        wait_until(pwr_rose + ready_delay_ns + 10 * CLOCK_NS);
        range = 1'b1;
        await_arm($realtime + RANGE_TO_ARM);
        to_mid_cycle;
        tone_to_wake(10, 5);
        end_case(0);

        // en toggled while counting: the count starts again
        power_up("en low while counting", 1'b1);
        clear_sequence;
        add_tone(11, 10, 5);
        play;
        wait_clocks(2);
        to_mid_cycle;
        rst_n = 1'b0;
        #1;
        check(pwr === 1'b0 && arm === 1'b0 && wake === 1'b0, "outputs not cleared at once by rst_n");
        wait_clocks(20);
        release_reset;
        await_arm(pwr_rose + ready_delay_ns + READY_TO_ARM);
        to_mid_cycle;
        tone_to_wake(10, 5);
        end_case(0);

        // en pulsed low for 300 ns, then wake held until en falls
        power_up("en glitch while counting", 1'b0);
        clear_sequence;
        add_tone(11, 40, 20);
        play;
        wait_clocks(2);
        to_mid_cycle;
        #200 rst_n = 1'b0;
        #200 rst_n = 1'b1;
        #1;
        check(pwr === 1'b0 && arm === 1'b0, "outputs not cleared by a short rst_n pulse");
        wake_rose = -1.0;
        arm_drops = 0;
        wait_clocks(3);
        check(pwr === 1'b1, "pwr not back after a short rst_n pulse");
        await_arm(pwr_rose + ready_delay_ns + READY_TO_ARM);
        to_mid_cycle;
        tone_to_wake(40, 20);
        wait_clocks(500);
        check(wake === 1'b1, "wake fell before en");
        to_mid_cycle;
        rst_n = 1'b0;
        #1;
        check(wake === 1'b0, "wake held after en fell");
        end_case(0);

        // clock stopped in power-down after a wake
        power_up("clock stopped in power-down", 1'b1);
        tone_to_wake(10, 5);
        to_mid_cycle;
        rst_n    = 1'b0;
        clock_on = 1'b0;
        for (int i = 0; i < 100; i++) begin
            wait_clocks(10);
            check(pwr === 1'b0 && arm === 1'b0 && wake === 1'b0, "output not low with the clock stopped");
        end
        clock_on = 1'b1;
        wait_clocks(5);
        release_reset;
        await_arm(pwr_rose + ready_delay_ns + READY_TO_ARM);
        to_mid_cycle;
        tone_to_wake(10, 5);
        end_case(0);

        // en rises before the clock restarts
        begin_case("reset released with clock stopped", 1'b0);
        clock_on = 1'b0;
        wait_clocks(10);
        rst_n     = 1'b1;
        wake_rose = -1.0;
        arm_drops = 0;
        wait_clocks(50);
        check(pwr === 1'b0 && arm === 1'b0 && wake === 1'b0, "pwr rose without a clock");
        clock_on = 1'b1;
        wait_clocks(3);
        check(pwr === 1'b1 && pwr_rose == $realtime - 3 * CLOCK_NS + RELEASE_TO_PWR,
              $sformatf("pwr rose at %s, expected %s", us(pwr_rose), us($realtime - 3 * CLOCK_NS + RELEASE_TO_PWR)));
        await_arm(pwr_rose + ready_delay_ns + READY_TO_ARM);
        to_mid_cycle;
        tone_to_wake(40, 20);
        end_case(0);

        // det toggling before arm is not counted
        begin_case("det before arm ignored", 1'b1);
        gate_det = 1'b0;
        release_reset;
        clear_sequence;
        add_tone(40, 10, 5);
        play;
        check(arm === 1'b1, "arm not raised with det toggling");
        begin : first_counted
            int first;
            first = 0;
            while (first < rises && rise_at[first] + INPUT_TO_STATE <= arm_rose) first++;
            expect_wake(first + WAKE_PERIODS);
        end
        end_case(0);

        power_down;
        $display("%0d checks in %0d cases", checks, cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung case is reported as a failure rather than left to run.
    initial begin
        #200_000_000;
        $display("FAIL  %-34s watchdog at %s", case_name, us($realtime));
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
