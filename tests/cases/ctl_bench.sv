// Self-checking testbench for pintail_testctl (Icarus, -g2012)

`timescale 1ns / 1ps

module ctl_bench;

    localparam real ClockNs = 25.0;
    localparam int RefreshClocks = 16;
    localparam int HoldClocks = 16;
    localparam int EntryClocks = RefreshClocks + HoldClocks;
    localparam int ReadyClocks = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       por_n = 1'b0;
    logic       test_en = 1'b1;
    logic [7:0] period = 8'd16;
    logic       inj_en;
    logic [2:0] inj_fire;
    logic [2:0] code;
    logic       strobe_flag;
    logic       refresh;
    logic       hold;
    logic       ready;
    logic       in_reset;

    int errors = 0;
    int cycle = 0;

    pintail_testctl dut (
        .clk(clk), .rst_n(rst_n), .por_n(por_n), .test_en(test_en), .period(period),
        .inj_en(inj_en), .inj_fire(inj_fire), .code(code), .strobe_flag(strobe_flag),
        .refresh(refresh), .hold(hold), .ready(ready)
    );

    assign in_reset = !(rst_n && por_n);

    always #(ClockNs / 2) clk = ~clk;

    // Reference model
    // Written as a plain cycle model of the intended behaviour. It holds the
    // sequence for two edges after a reset release, samples test_en at each
    // rising edge and applies it two edges later.
    typedef enum int {ModelRefresh, ModelHold, ModelLead, ModelRun} stage_t;

    logic       ref_release1, ref_release2;
    logic       ref_seen1, ref_seen2;
    logic       ref_active, ref_stopping;
    stage_t     ref_stage;
    int         ref_count, ref_length, ref_code;
    logic       ref_inj_en, ref_strobe_flag, ref_refresh, ref_hold, ref_ready;
    logic [2:0] ref_inj_fire, ref_code_out;

    task automatic model_reset();
        ref_release1 = 0; ref_release2 = 0;
        ref_seen1 = 0; ref_seen2 = 0;
        ref_active = 0; ref_stopping = 0; ref_stage = ModelRefresh;
        ref_count = 0; ref_length = 16; ref_code = 0;
        ref_inj_en = 0; ref_strobe_flag = 0; ref_inj_fire = 0; ref_code_out = 0;
        ref_refresh = 0; ref_hold = 0; ref_ready = 0;
    endtask

    task automatic model_step(input logic sample);
        logic released, level, running;
        released = ref_release2;
        ref_release2 = ref_release1;
        ref_release1 = 1;
        if (!released) return;

        level = ref_seen2;
        ref_seen2 = ref_seen1;
        ref_seen1 = sample;

        if (!ref_active) begin
            if (level) begin
                ref_active = 1;
                ref_stage = ModelRefresh;
                ref_stopping = 0;
                ref_count = 0;
                ref_code = 0;
                ref_length = (period < 16) ? 16 : period;
            end
        end else begin
            if (!level) ref_stopping = 1;
            case (ref_stage)
                ModelRefresh, ModelHold: begin
                    if (ref_count == ((ref_stage == ModelRefresh) ? RefreshClocks : HoldClocks) - 1) begin
                        ref_count = 0;
                        ref_stage = (ref_stage == ModelRefresh) ? ModelHold : ModelLead;
                    end else begin
                        ref_count = ref_count + 1;
                    end
                end
                default: begin
                    if (ref_count == ref_length - 1) begin
                        ref_count = 0;
                        if (ref_stopping) begin
                            ref_active = 0;
                            ref_code = 0;
                        end else if (ref_stage == ModelLead) begin
                            ref_stage = ModelRun;
                        end else begin
                            ref_code = (ref_code + 1) % 8;
                        end
                    end else begin
                        ref_count = ref_count + 1;
                    end
                end
            endcase
        end

        running = ref_active && ref_stage == ModelRun;
        ref_ready = 1;
        ref_inj_en = ref_active;
        ref_refresh = ref_active && ref_stage == ModelRefresh;
        ref_hold = ref_active && (ref_stage == ModelRefresh || ref_stage == ModelHold);
        ref_strobe_flag = running && ref_count == 0;
        ref_inj_fire = (running && ref_count < ref_length / 2) ? ref_code[2:0] : 3'd0;
        ref_code_out = ref_code[2:0];
    endtask

    // Compare after each edge
    // Unknown bits are found by a reduction XOR, because Icarus 13 returns
    // a wrong $isunknown for a concatenation.
    logic        sampled;
    logic        outputs_unknown;
    logic [10:0] outputs, expected;

    assign outputs = {inj_en, inj_fire, code, strobe_flag, refresh, hold, ready};
    assign expected = {ref_inj_en, ref_inj_fire, ref_code_out, ref_strobe_flag,
                       ref_refresh, ref_hold, ref_ready};
    assign outputs_unknown = (^outputs) === 1'bx;

    // A reset that lands inside the model's 1 ns step delay cancels that step.
    int model_resets = 0;

    initial model_reset();

    always @(negedge rst_n or negedge por_n) begin
        model_reset();
        model_resets++;
    end

    always @(posedge clk) begin
        int resets_before;
        if (in_reset) begin
            model_reset();
        end else begin
            sampled = test_en;
            cycle = cycle + 1;
            resets_before = model_resets;
            #1;
            if (model_resets == resets_before) model_step(sampled);
        end
    end

    always @(negedge clk) begin
        if (outputs_unknown) begin
            $display("FAIL %0t unknown output en=%b fire=%b code=%b flag=%b refresh=%b hold=%b ready=%b",
                     $time, inj_en, inj_fire, code, strobe_flag, refresh, hold, ready);
            errors++;
        end else if (outputs !== expected) begin
            $display("FAIL %0t got en=%b fire=%0d code=%0d flag=%b refresh=%b hold=%b ready=%b, expected en=%b fire=%0d code=%0d flag=%b refresh=%b hold=%b ready=%b",
                     $time, inj_en, inj_fire, code, strobe_flag, refresh, hold, ready,
                     ref_inj_en, ref_inj_fire, ref_code_out, ref_strobe_flag,
                     ref_refresh, ref_hold, ref_ready);
            errors++;
        end
    end

    // Protocol checks independent of the model
    int  since_enable = -1;
    int  since_flag = -1;
    int  last_hold = -1;
    int  fire_cycles = 0;
    int  expected_length = 16;
    int  flags = 0;
    int  last_code = -1;

    task automatic forget_run();
        since_enable = -1;
        since_flag = -1;
        last_hold = -1;
        last_code = -1;
    endtask

    // Every output goes idle at once with either reset.
    always @(negedge rst_n or negedge por_n) begin
        #0.1;
        if (outputs !== 11'd0) begin
            $display("FAIL %0t outputs not idle at reset: en=%b fire=%b code=%b flag=%b refresh=%b hold=%b ready=%b",
                     $time, inj_en, inj_fire, code, strobe_flag, refresh, hold, ready);
            errors++;
        end
        forget_run();
    end

    always @(negedge clk) begin
        if (!outputs_unknown) begin
            if (!ready && outputs !== 11'd0) begin
                $display("FAIL %0t output active before ready: en=%b fire=%b flag=%b refresh=%b hold=%b",
                         $time, inj_en, inj_fire, strobe_flag, refresh, hold);
                errors++;
            end

            if (inj_en && since_enable < 0) since_enable = 0;
            else if (inj_en) since_enable++;

            // refresh and hold stretches from the rise of inj_en
            if (inj_en) begin
                if (refresh !== (since_enable < RefreshClocks) ||
                    hold !== (since_enable < EntryClocks)) begin
                    $display("FAIL %0t refresh=%b hold=%b at clock %0d of inj_en",
                             $time, refresh, hold, since_enable);
                    errors++;
                end
                if (hold) last_hold = since_enable;
            end else if (refresh || hold) begin
                $display("FAIL %0t refresh=%b hold=%b with inj_en low", $time, refresh, hold);
                errors++;
            end

            if (!inj_en) begin
                if (since_flag >= 0 && since_flag != expected_length - 1) begin
                    $display("FAIL %0t inj_en dropped %0d clocks into a period of %0d",
                             $time, since_flag + 1, expected_length);
                    errors++;
                end
                if (since_flag < 0 && since_enable >= 0 &&
                    since_enable + 1 != EntryClocks + expected_length) begin
                    $display("FAIL %0t entry without strobes lasted %0d clocks, expected %0d",
                             $time, since_enable + 1, EntryClocks + expected_length);
                    errors++;
                end
                if (inj_fire != 0) begin
                    $display("FAIL %0t inj_fire=%0d with inj_en low", $time, inj_fire);
                    errors++;
                end
                forget_run();
            end

            if (strobe_flag) begin
                if (since_flag < 0 && since_enable != EntryClocks + expected_length) begin
                    $display("FAIL %0t first strobe %0d clocks after inj_en, expected %0d",
                             $time, since_enable, EntryClocks + expected_length);
                    errors++;
                end
                if (since_flag < 0 && since_enable - (last_hold + 1) < expected_length) begin
                    $display("FAIL %0t hold fell %0d clocks before the first strobe, period %0d",
                             $time, since_enable - (last_hold + 1), expected_length);
                    errors++;
                end
                if (since_flag >= 0 && since_flag + 1 != expected_length) begin
                    $display("FAIL %0t strobe spacing %0d, expected %0d",
                             $time, since_flag + 1, expected_length);
                    errors++;
                end
                if (code != (last_code + 1) % 8) begin
                    $display("FAIL %0t code %0d after %0d", $time, code, last_code);
                    errors++;
                end
                if (since_flag >= 0 && fire_cycles != expected_length / 2 && last_code != 0) begin
                    $display("FAIL %0t fire lasted %0d clocks, expected %0d",
                             $time, fire_cycles, expected_length / 2);
                    errors++;
                end
                last_code = code;
                since_flag = 0;
                fire_cycles = 0;
                flags++;
            end else if (since_flag >= 0) begin
                since_flag++;
                if (since_flag == expected_length) since_flag = 0;
            end

            if (inj_fire != 0) begin
                fire_cycles++;
                if (inj_fire != code) begin
                    $display("FAIL %0t inj_fire=%0d differs from code=%0d", $time, inj_fire, code);
                    errors++;
                end
            end
        end
    end

    // Stimulus helpers
    task automatic wait_clocks(input int n);
        repeat (n) @(posedge clk);
    endtask

    // Moves test_en a given delay after a rising clock edge.
    task automatic set_enable(input logic level, input real phase_ns);
        @(posedge clk);
        #(phase_ns);
        test_en = level;
    endtask

    task automatic wait_idle();
        int guard;
        guard = 0;
        while (inj_en !== 1'b0 && guard < 4000) begin
            @(posedge clk);
            guard++;
        end
        if (guard >= 4000) begin
            $display("FAIL %0t inj_en never dropped", $time);
            errors++;
        end
        wait_clocks(3);
    endtask

    task automatic run_sequence(input logic [7:0] setting, input int strobes, input real phase_ns);
        int first;
        period = setting;
        expected_length = (setting < 16) ? 16 : setting;
        first = flags;
        set_enable(1'b1, phase_ns);
        wait_clocks(EntryClocks + expected_length * (strobes + 1) + 2);
        set_enable(1'b0, phase_ns);
        wait_idle();
        if (flags - first < strobes) begin
            $display("FAIL %0t %0d strobes seen, expected at least %0d", $time, flags - first, strobes);
            errors++;
        end
    endtask

    task automatic check_idle(input string label);
        if (outputs !== 11'd0) begin
            $display("FAIL %0t %s: outputs not idle, en=%b fire=%b code=%b flag=%b refresh=%b hold=%b ready=%b",
                     $time, label, inj_en, inj_fire, code, strobe_flag, refresh, hold, ready);
            errors++;
        end
    endtask

    // Called between edges just after the last reset input rises. Counts the
    // rising edges to ready, then to inj_en when test_en is high.
    task automatic check_release(input string label, input logic starts);
        int edges;
        edges = 0;
        while (ready !== 1'b1 && edges < 10) begin
            @(posedge clk);
            #0.1;
            edges++;
        end
        if (edges != ReadyClocks) begin
            $display("FAIL %0t %s: ready %0d clocks after the release, expected %0d",
                     $time, label, edges, ReadyClocks);
            errors++;
        end
        if (inj_en !== 1'b0) begin
            $display("FAIL %0t %s: inj_en high when ready rose", $time, label);
            errors++;
        end
        if (starts) begin
            edges = 0;
            while (inj_en !== 1'b1 && edges < 10) begin
                @(posedge clk);
                #0.1;
                edges++;
            end
            if (edges != 2) begin
                $display("FAIL %0t %s: inj_en %0d clocks after ready, expected 2", $time, label, edges);
                errors++;
            end
        end
    endtask

    // Both resets overlapping: the one asserted first is released first, and
    // the controller stays idle until the other lets go.
    task automatic overlap_resets(input logic por_last);
        #3 if (por_last) rst_n = 1'b0; else por_n = 1'b0;
        wait_clocks(2);
        #5 if (por_last) por_n = 1'b0; else rst_n = 1'b0;
        wait_clocks(2);
        #2 if (por_last) rst_n = 1'b1; else por_n = 1'b1;
        wait_clocks(4);
        #1 check_idle(por_last ? "por_n held after rst_n" : "rst_n held after por_n");
        #5 if (por_last) por_n = 1'b1; else rst_n = 1'b1;
        check_release(por_last ? "por_n released last" : "rst_n released last", 1'b1);
        wait_clocks(EntryClocks + 16 * 3);
    endtask

    // Counts the rising edges from the synchronized test_en edge to each
    // entry event.
    task automatic check_entry(input logic [7:0] setting);
        int edges, inj_at, refresh_at, hold_at, strobe_at, lead;
        period = setting;
        expected_length = (setting < 16) ? 16 : setting;
        lead = 1 + EntryClocks + expected_length;
        inj_at = -1;
        refresh_at = -1;
        hold_at = -1;
        strobe_at = -1;
        set_enable(1'b1, 8.0);
        @(posedge dut.enable_sync);
        edges = 0;
        while (strobe_at < 0 && edges < 400) begin
            @(posedge clk);
            #0.1;
            edges++;
            if (inj_en && inj_at < 0) inj_at = edges;
            if (inj_at >= 0 && !refresh && refresh_at < 0) refresh_at = edges;
            if (inj_at >= 0 && !hold && hold_at < 0) hold_at = edges;
            if (strobe_flag && strobe_at < 0) strobe_at = edges;
        end
        $display("entry at period %0d: inj_en %0d, refresh fall %0d, hold fall %0d, first strobe %0d clocks after the synchronized test_en edge",
                 expected_length, inj_at, refresh_at, hold_at, strobe_at);
        if (inj_at != 1 || refresh_at != 1 + RefreshClocks || hold_at != 1 + EntryClocks ||
            strobe_at != lead) begin
            $display("FAIL entry timing, expected 1, %0d, %0d, %0d",
                     1 + RefreshClocks, 1 + EntryClocks, lead);
            errors++;
        end
        wait_clocks(expected_length * 3);
        set_enable(1'b0, 8.0);
        wait_idle();
    endtask

    // test_en falls a given number of clocks after inj_en rises, inside the
    // entry. The entry runs to the end of its lead period with no strobe.
    task automatic stop_in_entry(input int clocks, input logic in_refresh);
        int first;
        period = 8'd20;
        expected_length = 20;
        first = flags;
        set_enable(1'b1, 4.0);
        wait (inj_en === 1'b1);
        wait_clocks(clocks);
        set_enable(1'b0, 4.0);
        @(negedge dut.enable_sync);
        #0.1;
        if (refresh !== in_refresh || hold !== 1'b1) begin
            $display("FAIL %0t test_en fell with refresh=%b hold=%b, meant for refresh=%b",
                     $time, refresh, hold, in_refresh);
            errors++;
        end
        wait_idle();
        if (flags != first) begin
            $display("FAIL %0t %0d strobes after test_en fell in the entry", $time, flags - first);
            errors++;
        end
    endtask

    // Watchdog for sequences that never end
    initial begin
        #1ms;
        $fatal(1, "FAIL watchdog expired, %0d errors before it", errors);
    end

    initial begin
        real phases[5];
        phases = '{0.1, 3.0, 12.5, 18.7, 24.9};

        // Power-up with test_en high
        // rst_n is released first, and test mode waits for por_n and ready.
        #37 rst_n = 1'b1;
        wait_clocks(6);
        check_idle("rst_n released, por_n low");
        #9 por_n = 1'b1;
        check_release("power-up", 1'b1);
        wait_clocks(EntryClocks + 16 * 9);
        set_enable(1'b0, 5.0);
        wait_idle();
        if (inj_en !== 1'b0 || inj_fire !== 3'd0 || code !== 3'd0 || strobe_flag !== 1'b0 ||
            refresh !== 1'b0 || hold !== 1'b0 || ready !== 1'b1) begin
            $display("FAIL idle outputs after power-up");
            errors++;
        end

        // entry timing
        check_entry(8'd16);
        check_entry(8'd40);
        check_entry(8'd5);

        // full sequences at several test_en phases
        foreach (phases[i]) run_sequence(8'd16, 9, phases[i]);
        run_sequence(8'd17, 8, 7.0);
        run_sequence(8'd5, 8, 9.0);
        run_sequence(8'd0, 3, 9.0);
        run_sequence(8'd40, 10, 21.0);

        // test_en falling in the refresh stretch, then in the hold stretch
        stop_in_entry(5, 1'b1);
        stop_in_entry(20, 1'b0);

        // period changes while running take no effect
        period = 8'd32;
        expected_length = 32;
        set_enable(1'b1, 4.0);
        wait_clocks(EntryClocks + 40);
        period = 8'd16;
        wait_clocks(32 * 4);
        set_enable(1'b0, 4.0);
        wait_idle();

        // short low pulse of test_en still ends the run
        period = 8'd16;
        expected_length = 16;
        set_enable(1'b1, 2.0);
        wait_clocks(EntryClocks + 16 * 3 + 5);
        set_enable(1'b0, 2.0);
        set_enable(1'b1, 2.0);
        wait_clocks(16 * 4);
        set_enable(1'b0, 2.0);
        wait_idle();

        // Restart case with period 255
        // test_en falls at count 20 and rises at count 60 with period set to 16,
        // so the long period finishes, inj_en drops, and a fresh run starts.
        begin
            int drop_time, restart_lead;
            period = 8'd255;
            expected_length = 255;
            set_enable(1'b1, 6.0);
            wait (strobe_flag === 1'b1);
            @(posedge clk);
            while (dut.count != 8'd20) @(posedge clk);
            #(6.0) test_en = 1'b0;
            while (dut.count != 8'd60) @(posedge clk);
            #(6.0);
            period = 8'd16;
            test_en = 1'b1;
            while (inj_en !== 1'b0) @(posedge clk);
            drop_time = cycle;
            expected_length = 16;
            while (inj_en !== 1'b1) @(posedge clk);
            restart_lead = cycle - drop_time;
            if (restart_lead > 2) begin
                $display("FAIL restart took %0d clocks", restart_lead);
                errors++;
            end
            wait (strobe_flag === 1'b1);
            #1;
            if (code !== 3'd0) begin
                $display("FAIL restart began at code %0d", code);
                errors++;
            end
            wait_clocks(16 * 9);
            set_enable(1'b0, 6.0);
            wait_idle();
        end

        // Reset in the middle of a strobe
        period = 8'd16;
        expected_length = 16;
        set_enable(1'b1, 11.0);
        wait_clocks(EntryClocks + 16 * 4 + 3);
        #5 rst_n = 1'b0;
        #1 check_idle("rst_n in a strobe");
        wait_clocks(2);
        #3 rst_n = 1'b1;
        check_release("rst_n in a strobe", 1'b1);
        wait_clocks(EntryClocks + 16 * 10);
        set_enable(1'b0, 11.0);
        wait_idle();

        // Reset while test_en is changing
        set_enable(1'b1, 0.5);
        #0.2 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        wait_clocks(EntryClocks + 16 * 10);
        set_enable(1'b0, 0.5);
        wait_idle();

        // por_n pulse in a run
        set_enable(1'b1, 3.0);
        wait_clocks(EntryClocks + 16 * 3 + 5);
        #4 por_n = 1'b0;
        #1 check_idle("por_n in a run");
        wait_clocks(3);
        #7 por_n = 1'b1;
        check_release("por_n in a run", 1'b1);
        wait_clocks(EntryClocks + 16 * 5);

        // rst_n and por_n overlapping, each one released last
        overlap_resets(1'b1);
        overlap_resets(1'b0);
        set_enable(1'b0, 3.0);
        wait_idle();

        // reset release with test_en low
        #4 por_n = 1'b0;
        wait_clocks(2);
        #9 por_n = 1'b1;
        check_release("release with test_en low", 1'b0);
        wait_clocks(8);
        if (inj_en !== 1'b0 || refresh !== 1'b0 || hold !== 1'b0) begin
            $display("FAIL %0t test mode started with test_en low", $time);
            errors++;
        end

        $display("ctl_bench: %0d strobes checked, %0d errors", flags, errors);
        $display("failures = %0d", errors);
        $finish;
    end

endmodule
