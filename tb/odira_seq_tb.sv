`timescale 1ns/1ps

module odira_seq_tb;

    localparam real PERIOD = 25.0;
    localparam real TIME_LIMIT = 30000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic [2:0] gain = 3'bx;
    logic [2:0] fine = 3'bx;
    logic       bias_en;
    logic       lo_en;
    logic       core_en;
    logic [6:0] blk;
    logic [5:1] f;
    logic       ready;

    int failures = 0;
    int unknown_outputs = 0;
    bit monitor_on = 1'b0;

    odira_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .gain(gain),
        .fine(fine),
        .bias_en(bias_en),
        .lo_en(lo_en),
        .core_en(core_en),
        .blk(blk),
        .f(f),
        .ready(ready)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // edge log of bias_en, lo_en, core_en, ready, blk and f (any bit set)
    localparam int BIAS = 0;
    localparam int LO = 1;
    localparam int CORE = 2;
    localparam int READY = 3;
    localparam int BLK = 4;
    localparam int F = 5;

    real   rise_at[6];
    real   fall_at[6];
    int    rises[6];
    int    falls[6];
    real   blk_changed_at;
    int    blk_changes;
    real   f_changed_at;
    int    f_changes;
    logic  blk_any;
    logic  f_any;

    assign blk_any = |blk;
    assign f_any = |f;

    task automatic mark(int index, logic value);
        if (value === 1'b1) begin
            rise_at[index] = $realtime;
            rises[index]++;
        end else if (value === 1'b0) begin
            fall_at[index] = $realtime;
            falls[index]++;
        end
    endtask

    always @(bias_en) mark(BIAS, bias_en);
    always @(lo_en)   mark(LO, lo_en);
    always @(core_en) mark(CORE, core_en);
    always @(ready)   mark(READY, ready);
    always @(blk_any) mark(BLK, blk_any);
    always @(f_any)   mark(F, f_any);

    always @(blk) begin
        blk_changed_at = $realtime;
        blk_changes++;
    end

    always @(f) begin
        f_changed_at = $realtime;
        f_changes++;
    end

    function automatic string name_of(int index);
        case (index)
            BIAS:    return "bias_en";
            LO:      return "lo_en";
            CORE:    return "core_en";
            READY:   return "ready";
            BLK:     return "blk";
            default: return "f";
        endcase
    endfunction

    task automatic clear_log();
        for (int i = 0; i < 6; i++) begin
            rise_at[i] = -1.0;
            fall_at[i] = -1.0;
            rises[i] = 0;
            falls[i] = 0;
        end
        blk_changed_at = -1.0;
        blk_changes = 0;
        f_changed_at = -1.0;
        f_changes = 0;
    endtask

    // checks
    task automatic fail(string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    task automatic check_time(string what, real got, real want);
        if (got < want - 0.001 || got > want + 0.001)
            fail($sformatf("%s at %0.3f ns, expected %0.3f ns", what, got, want));
    endtask

    task automatic check_int(string what, int got, int want);
        if (got != want)
            fail($sformatf("%s is %0d, expected %0d", what, got, want));
    endtask

    task automatic check_edges(string tag, int index, int want_rises, int want_falls);
        check_int({tag, " ", name_of(index), " rising edges"}, rises[index], want_rises);
        check_int({tag, " ", name_of(index), " falling edges"}, falls[index], want_falls);
    endtask

    function automatic logic [15:0] outputs();
        return {bias_en, lo_en, core_en, blk, f, ready};
    endfunction

    task automatic check_outputs(string tag, logic [15:0] want);
        if (outputs() !== want)
            fail($sformatf("%s outputs %b, expected %b (bias lo core blk f ready)", tag, outputs(), want));
    endtask

    function automatic logic [6:0] thermometer(int code);
        logic [6:0] value;
        for (int k = 0; k < 7; k++)
            value[k] = code > k;
        return value;
    endfunction

    // written out rather than computed, so that the saturation at 6 and 7 is checked as such
    function automatic logic [5:1] fine_enables(logic [2:0] code);
        case (code)
            3'd0:    return 5'b00000;
            3'd1:    return 5'b00001;
            3'd2:    return 5'b00011;
            3'd3:    return 5'b00111;
            3'd4:    return 5'b01111;
            3'd5:    return 5'b11111;
            3'd6:    return 5'b11111;
            3'd7:    return 5'b11111;
            default: return 5'bxxxxx;
        endcase
    endfunction

    // every output of a woken sequencer
    function automatic logic [15:0] awake(int code, int fine_code);
        return {3'b111, thermometer(code), fine_enables(3'(fine_code)), 1'b1};
    endfunction

    function automatic int count_unknown();
        int count;
        logic [15:0] values;
        values = outputs();
        count = 0;
        for (int i = 0; i < 16; i++)
            if (values[i] !== 1'b0 && values[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // fine as sampled on the last two clk edges, for the invariants
    logic [2:0] fine_sampled[2];

    always @(posedge clk) begin
        fine_sampled[1] = fine_sampled[0];
        fine_sampled[0] = fine;
    end

    // invariants, sampled between edges
    int f_alone_cycles = 0;

    always @(negedge clk) begin
        if (monitor_on && rst_n === 1'b1) begin
            if (count_unknown() != 0)
                fail($sformatf("unknown output, bias %b lo %b core %b blk %b f %b ready %b",
                               bias_en, lo_en, core_en, blk, f, ready));
            else begin
                if (ready && !core_en)
                    fail("ready without core_en");
                if (core_en && !lo_en)
                    fail("core_en without lo_en");
                if (lo_en && !bias_en)
                    fail("lo_en without bias_en");
                if (blk != 0 && !core_en)
                    fail($sformatf("blk %b without core_en", blk));
                if ((blk & (blk + 7'd1)) != 0)
                    fail($sformatf("blk %b is not a thermometer code", blk));
                if ((f & (f + 5'd1)) != 0)
                    fail($sformatf("f %b is not a thermometer code", f));

                // f may lead bias_en by one cycle only, in the FINE step
                if (f != 0 && !bias_en) begin
                    f_alone_cycles++;
                    if (f_alone_cycles > 1)
                        fail($sformatf("f %b without bias_en for %0d cycles", f, f_alone_cycles));
                end else
                    f_alone_cycles = 0;

                if ((bias_en || f != 0) && f !== fine_enables(fine_sampled[1]))
                    fail($sformatf("f %b for fine %0d of two edges back, expected %b",
                                   f, fine_sampled[1], fine_enables(fine_sampled[1])));
            end
        end
    end

    // stimulus helpers: en, gain and fine move a given time after a clk edge
    real edge0;

    task automatic drive_en(logic value, real phase);
        @(posedge clk);
        edge0 = $realtime;
        #(phase) en = value;
    endtask

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // wake from off, edges counted from the clk edge before the en edge
    task automatic wake(real phase, int code, int fine_code);
        string tag;
        real   start;
        tag = $sformatf("wake at phase %0.2f ns, gain %0d, fine %0d:", phase, code, fine_code);
        gain = 3'(code);
        fine = 3'(fine_code);
        cycles(2);
        check_outputs({tag, " before en"}, '0);
        clear_log();
        drive_en(1'b1, phase);
        start = edge0;

        // f alone on the first edge, then bias_en alone on the next
        cycles(3);
        check_outputs({tag, " on the f edge"}, {10'b0, fine_enables(3'(fine_code)), 1'b0});
        cycles(1);
        check_outputs({tag, " on the bias_en edge"}, {1'b1, 9'b0, fine_enables(3'(fine_code)), 1'b0});
        cycles(9);

        check_time({tag, " bias_en"}, rise_at[BIAS], start + 4 * PERIOD);
        check_time({tag, " en to bias_en"}, rise_at[BIAS] - (start + phase), 4 * PERIOD - phase);
        check_time({tag, " lo_en"}, rise_at[LO], start + 7 * PERIOD);
        check_time({tag, " core_en"}, rise_at[CORE], start + 9 * PERIOD);
        check_time({tag, " ready"}, rise_at[READY], start + 11 * PERIOD);
        check_time({tag, " bias_en to lo_en"}, rise_at[LO] - rise_at[BIAS], 3 * PERIOD);
        check_time({tag, " lo_en to core_en"}, rise_at[CORE] - rise_at[LO], 2 * PERIOD);
        check_time({tag, " core_en to ready"}, rise_at[READY] - rise_at[CORE], 2 * PERIOD);
        for (int i = BIAS; i <= READY; i++)
            check_edges(tag, i, 1, 0);
        if (code > 0) begin
            check_time({tag, " blk"}, rise_at[BLK], start + 9 * PERIOD);
            check_int({tag, " blk changes"}, blk_changes, 1);
        end else
            check_int({tag, " blk changes"}, blk_changes, 0);
        if (fine_code > 0) begin
            check_time({tag, " f"}, rise_at[F], start + 3 * PERIOD);
            check_time({tag, " f to bias_en"}, rise_at[BIAS] - rise_at[F], PERIOD);
            check_int({tag, " f changes"}, f_changes, 1);
        end else
            check_int({tag, " f changes"}, f_changes, 0);
        check_outputs({tag, " after wake"}, awake(code, fine_code));
    endtask

    // shutdown from ready
    task automatic shutdown(real phase);
        string tag;
        real   start;
        tag = $sformatf("shutdown at phase %0.2f ns:", phase);
        clear_log();
        drive_en(1'b0, phase);
        start = edge0;
        cycles(8);

        check_time({tag, " ready"}, fall_at[READY], start + 3 * PERIOD);
        check_time({tag, " core_en"}, fall_at[CORE], start + 3 * PERIOD);
        check_time({tag, " lo_en"}, fall_at[LO], start + 5 * PERIOD);
        check_time({tag, " bias_en"}, fall_at[BIAS], start + 5 * PERIOD);
        check_time({tag, " core_en to lo_en"}, fall_at[LO] - fall_at[CORE], 2 * PERIOD);
        for (int i = BIAS; i <= READY; i++)
            check_edges(tag, i, 0, 1);
        if (blk_changes != 0) begin
            check_time({tag, " blk"}, fall_at[BLK], start + 3 * PERIOD);
            check_int({tag, " blk changes"}, blk_changes, 1);
        end
        if (fine_enables(fine) != 0) begin
            check_time({tag, " f"}, fall_at[F], start + 5 * PERIOD);
            check_int({tag, " f changes"}, f_changes, 1);
        end else
            check_int({tag, " f changes"}, f_changes, 0);
        check_outputs({tag, " after shutdown"}, '0);
    endtask

    // gain moves while ready: blk follows on the second edge
    task automatic step_gain(int code, real phase);
        string      tag;
        logic [6:0] last;
        tag = $sformatf("gain %0d at phase %0.2f ns:", code, phase);
        last = blk;
        clear_log();
        @(posedge clk);
        edge0 = $realtime;
        #(phase) gain = 3'(code);
        cycles(1);
        if (blk !== last)
            fail($sformatf("%s blk %b moved on the first edge", tag, blk));
        cycles(3);
        if (blk !== thermometer(code))
            fail($sformatf("%s blk %b, expected %b", tag, blk, thermometer(code)));
        if (thermometer(code) != last) begin
            check_time({tag, " blk"}, blk_changed_at, edge0 + 2 * PERIOD);
            check_int({tag, " blk changes"}, blk_changes, 1);
        end else
            check_int({tag, " blk changes"}, blk_changes, 0);
        for (int i = BIAS; i <= READY; i++)
            check_edges(tag, i, 0, 0);
        check_int({tag, " f changes"}, f_changes, 0);
        check_outputs({tag, " after step"}, awake(code, fine));
    endtask

    // fine moves while ready: f follows on the second edge and nothing else moves
    task automatic step_fine(int fine_code, real phase);
        string      tag;
        logic [5:1] last;
        tag = $sformatf("fine %0d at phase %0.2f ns:", fine_code, phase);
        last = f;
        clear_log();
        @(posedge clk);
        edge0 = $realtime;
        #(phase) fine = 3'(fine_code);
        cycles(1);
        if (f !== last)
            fail($sformatf("%s f %b moved on the first edge", tag, f));
        cycles(1);
        if (f !== fine_enables(3'(fine_code)))
            fail($sformatf("%s f %b on the second edge, expected %b", tag, f, fine_enables(3'(fine_code))));
        cycles(2);
        if (fine_enables(3'(fine_code)) != last) begin
            check_time({tag, " f"}, f_changed_at, edge0 + 2 * PERIOD);
            check_int({tag, " f changes"}, f_changes, 1);
        end else
            check_int({tag, " f changes"}, f_changes, 0);
        for (int i = BIAS; i <= READY; i++)
            check_edges(tag, i, 0, 0);
        check_int({tag, " blk changes"}, blk_changes, 0);
        check_outputs({tag, " after step"}, awake(gain, fine_code));
    endtask

    // en high for a number of cycles from off, expected edges in cycles after the start edge;
    // a bias_fall of 0 means that the wake stops in the FINE step, before bias_en
    task automatic pulse_during_wake(int high_cycles, int bias_fall, int lo_rise, int core_rise);
        string tag;
        real   start;
        tag = $sformatf("en pulse of %0d cycles during wake:", high_cycles);
        gain = 3'd7;
        fine = 3'd3;
        clear_log();
        drive_en(1'b1, 1.0);
        start = edge0;
        #(high_cycles * PERIOD) en = 1'b0;
        cycles(10);

        check_time({tag, " f rise"}, rise_at[F], start + 3 * PERIOD);
        check_edges(tag, F, 1, 1);
        check_int({tag, " f changes"}, f_changes, 2);
        if (bias_fall > 0) begin
            check_time({tag, " bias_en rise"}, rise_at[BIAS], start + 4 * PERIOD);
            check_time({tag, " bias_en fall"}, fall_at[BIAS], start + bias_fall * PERIOD);
            check_time({tag, " f fall"}, fall_at[F], start + bias_fall * PERIOD);
            check_edges(tag, BIAS, 1, 1);
        end else begin
            check_time({tag, " f fall"}, fall_at[F], start + 4 * PERIOD);
            check_edges(tag, BIAS, 0, 0);
        end
        if (lo_rise > 0) begin
            check_time({tag, " lo_en rise"}, rise_at[LO], start + lo_rise * PERIOD);
            check_time({tag, " lo_en fall"}, fall_at[LO], start + bias_fall * PERIOD);
            check_edges(tag, LO, 1, 1);
        end else
            check_edges(tag, LO, 0, 0);
        if (core_rise > 0) begin
            check_time({tag, " core_en rise"}, rise_at[CORE], start + core_rise * PERIOD);
            check_time({tag, " core_en fall"}, fall_at[CORE], start + (bias_fall - 2) * PERIOD);
            check_time({tag, " blk fall"}, fall_at[BLK], start + (bias_fall - 2) * PERIOD);
            check_edges(tag, CORE, 1, 1);
        end else begin
            check_edges(tag, CORE, 0, 0);
            check_int({tag, " blk changes"}, blk_changes, 0);
        end
        check_edges(tag, READY, 0, 0);
        check_outputs({tag, " at the end"}, '0);
    endtask

    initial begin
        #(TIME_LIMIT);
        $display("FAIL: testbench did not finish within %0.0f ns", TIME_LIMIT);
        $fatal(1);
    end

    initial begin
        clear_log();

        // reset before the first clk edge, then with unknown gain and fine and a running clock
        #2 rst_n = 1'b0;
        #1;
        unknown_outputs += count_unknown();
        check_outputs("in reset before any clk edge", '0);
        #27;
        unknown_outputs += count_unknown();
        check_outputs("in reset", '0);
        #(2.0 * PERIOD + 3.0);
        rst_n = 1'b1;
        gain = 3'd7;
        fine = 3'd7;
        cycles(4);
        unknown_outputs += count_unknown();
        check_outputs("after reset", '0);
        monitor_on = 1'b1;

        // wake at several phases of en against clk, each followed by a shutdown
        wake(1.0, 7, 5);
        shutdown(1.0);
        wake(6.25, 3, 1);
        shutdown(12.5);
        wake(12.5, 0, 6);
        shutdown(24.0);
        wake(18.0, 1, 0);
        shutdown(6.0);
        wake(24.0, 7, 7);

        // every gain code while ready, then larger jumps
        for (int code = 0; code < 8; code++)
            step_gain(code, 5.0);
        step_gain(0, 20.0);
        step_gain(7, 12.5);
        step_gain(2, 1.0);
        step_gain(2, 1.0);
        step_gain(6, 24.0);

        // every fine code while ready, the saturated codes among themselves, then larger jumps
        for (int code = 0; code < 8; code++)
            step_fine(code, 5.0);
        step_fine(6, 5.0);
        step_fine(5, 12.5);
        step_fine(7, 20.0);
        step_fine(0, 20.0);
        step_fine(6, 1.0);
        step_fine(2, 24.0);
        step_fine(2, 1.0);
        step_fine(4, 12.5);
        shutdown(3.0);

        // en pulses during wake: shutdown from the fine, bias, lo and core steps
        pulse_during_wake(1, 0, 0, 0);
        pulse_during_wake(2, 7, 0, 0);
        pulse_during_wake(6, 11, 7, 0);
        pulse_during_wake(7, 12, 7, 9);

        // a pulse between two clk edges is never sampled
        clear_log();
        drive_en(1'b1, 2.0);
        #18 en = 1'b0;
        cycles(8);
        for (int i = BIAS; i <= F; i++)
            check_edges("short en pulse:", i, 0, 0);

        // en back high during shutdown: the wake restarts once bias_en and f have fallen
        begin
            real start;
            wake(1.0, 5, 4);
            clear_log();
            drive_en(1'b0, 1.0);
            start = edge0;
            #(3 * PERIOD) en = 1'b1;
            cycles(16);
            check_time("re-wake: core_en fall", fall_at[CORE], start + 3 * PERIOD);
            check_time("re-wake: bias_en fall", fall_at[BIAS], start + 5 * PERIOD);
            check_time("re-wake: lo_en fall", fall_at[LO], start + 5 * PERIOD);
            check_time("re-wake: f fall", fall_at[F], start + 5 * PERIOD);
            check_time("re-wake: f rise", rise_at[F], start + 6 * PERIOD);
            check_time("re-wake: bias_en rise", rise_at[BIAS], start + 7 * PERIOD);
            check_time("re-wake: lo_en rise", rise_at[LO], start + 10 * PERIOD);
            check_time("re-wake: core_en rise", rise_at[CORE], start + 12 * PERIOD);
            check_time("re-wake: ready rise", rise_at[READY], start + 14 * PERIOD);
            for (int i = BIAS; i <= F; i++)
                check_edges("re-wake:", i, 1, 1);
            check_outputs("re-wake: at the end", awake(5, 4));
        end

        // en low for one cycle only: the shutdown still runs to the end
        begin
            real start;
            clear_log();
            drive_en(1'b0, 1.0);
            start = edge0;
            #(PERIOD) en = 1'b1;
            cycles(16);
            check_time("en dip: ready fall", fall_at[READY], start + 3 * PERIOD);
            check_time("en dip: bias_en fall", fall_at[BIAS], start + 5 * PERIOD);
            check_time("en dip: f fall", fall_at[F], start + 5 * PERIOD);
            check_time("en dip: f rise", rise_at[F], start + 6 * PERIOD);
            check_time("en dip: bias_en rise", rise_at[BIAS], start + 7 * PERIOD);
            check_time("en dip: ready rise", rise_at[READY], start + 14 * PERIOD);
            for (int i = BIAS; i <= F; i++)
                check_edges("en dip:", i, 1, 1);
        end

        // en high for one cycle during shutdown: the wake that follows stops in the FINE step
        begin
            real start;
            clear_log();
            drive_en(1'b0, 1.0);
            start = edge0;
            #(3 * PERIOD) en = 1'b1;
            #(PERIOD) en = 1'b0;
            cycles(14);
            check_time("en toggle: lo_en fall", fall_at[LO], start + 5 * PERIOD);
            check_time("en toggle: bias_en fall", fall_at[BIAS], start + 5 * PERIOD);
            check_time("en toggle: f rise", rise_at[F], start + 6 * PERIOD);
            check_time("en toggle: f fall", fall_at[F], start + 7 * PERIOD);
            check_edges("en toggle:", BIAS, 0, 1);
            check_edges("en toggle:", LO, 0, 1);
            check_edges("en toggle:", READY, 0, 1);
            check_edges("en toggle:", F, 1, 2);
            check_outputs("en toggle: at the end", '0);
        end

        // reset while ready clears every output before the next clk edge
        begin
            real start;
            wake(1.0, 7, 6);
            @(posedge clk);
            #7 rst_n = 1'b0;
            #0.1;
            unknown_outputs += count_unknown();
            check_outputs("reset while ready", '0);
            cycles(3);
            check_outputs("held in reset", '0);

            // en still high at release: the wake starts from the synchroniser
            clear_log();
            @(posedge clk);
            start = $realtime;
            #5 rst_n = 1'b1;
            cycles(12);
            unknown_outputs += count_unknown();
            check_time("after reset release: f", rise_at[F], start + 3 * PERIOD);
            check_time("after reset release: bias_en", rise_at[BIAS], start + 4 * PERIOD);
            check_time("after reset release: ready", rise_at[READY], start + 11 * PERIOD);
            check_outputs("after reset release", awake(7, 6));
        end
        shutdown(1.0);

        // reset in the FINE step clears f
        fine = 3'd2;
        drive_en(1'b1, 1.0);
        cycles(3);
        check_outputs("in the FINE step", {10'b0, fine_enables(3'd2), 1'b0});
        #5 rst_n = 1'b0;
        #0.1;
        unknown_outputs += count_unknown();
        check_outputs("reset in the FINE step", '0);
        en = 1'b0;
        cycles(2);
        check_outputs("held in reset from the FINE step", '0);
        rst_n = 1'b1;
        cycles(6);
        check_outputs("after reset from the FINE step", '0);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
