// Controller calibration testbench

`timescale 1ns/1ps

module ctrl_tb;

    localparam int PERIOD = 100;
    localparam int LAST_PHASE = 17;
    localparam int START_CLOCKS = 32;
    localparam int WATCHDOG_CLOCKS = 40000;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic [7:0] code = 8'd0;
    logic       pd = 1'b0;
    logic       cal_en = 1'b0;
    logic       cmp = 1'b0;

    wire [15:0] d, w, t1, t2;
    wire [3:0]  b;
    wire [5:0]  fine;
    wire        sar_rst, strobe, pd_a, pass_done;

    lamcaldac_ctrl dut (.*);

    // Free-running clock that a test can stop low
    bit clock_on = 1'b1;

    always #(PERIOD / 2) clk = clock_on ? ~clk : 1'b0;

    // Change the code every clock, away from the edges
    int code_seed = 7;

    always @(posedge clk) #30 code = 8'($random(code_seed));

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("  FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // Cell currents in fine units, relative to the reference cell, at trim 2
    real cell_error [0:15];
    real offset = 0.5;
    real units [1:15];

    localparam real BALANCE_F = 40.0;

    function automatic int trim_of(input int k);
        return t1[k] + 2 * t2[k];
    endfunction

    function automatic int withdrawn();
        for (int k = 0; k < 16; k++)
            if (w[k]) return k;
        return -1;
    endfunction

    // Behavioural current SAR: answer each strobe from the fine code
    always @(posedge strobe) begin
        int k;
        real current;
        #5;
        k = withdrawn();
        if (k < 0) cmp = 1'b0;
        else begin
            current = BALANCE_F + offset + cell_error[k] + 4.0 * (trim_of(k) - 2);
            cmp = current > fine;
        end
    end

    // Reference model in quarter fine units
    int  model_trim [1:15];
    int  model_eps [1:15];
    int  model_residue, model_ref, model_spare_error;
    bit  model_pending;
    int  write_count [0:15];
    int  stand_in_seen [1:15];
    int  expected_spare_trim;
    int  model_ties = 0;
    int  model_saturations = 0;

    function automatic int abs_int(input int x);
        return (x < 0) ? -x : x;
    endfunction

    function automatic int model_sar(input int k, input int trim);
        real current;
        int  m;
        current = BALANCE_F + offset + cell_error[k] + 4.0 * (trim - 2);
        m = 0;
        for (int weight = 32; weight > 0; weight /= 2)
            if (current > m + weight) m += weight;
        return m;
    endfunction

    function automatic int model_stand_in(input int k);
        int best = 2;
        for (int candidate = 0; candidate < 4; candidate++) begin
            int cost = abs_int(model_spare_error + 16 * (candidate - 2) - model_eps[k]);
            int best_cost = abs_int(model_spare_error + 16 * (best - 2) - model_eps[k]);
            if (cost < best_cost || (cost == best_cost && abs_int(candidate - 2) < abs_int(best - 2)))
                best = candidate;
        end
        return best;
    endfunction

    task automatic model_reset();
        for (int k = 1; k <= 15; k++) begin
            model_trim[k] = 2;
            model_eps[k] = 0;
        end
        model_residue = 0;
        model_ref = 160;
        model_spare_error = 0;
        model_pending = 1'b1;
    endtask

    task automatic model_slot(input int k);
        int m, error, present, best, value, sum, step;
        if (k == 0) begin
            m = model_sar(0, 2);
            if (model_pending) begin
                model_ref = (4 * m - 8 < 0) ? 0 : 4 * m - 8;
                model_pending = 1'b0;
            end
            model_spare_error = 4 * m - model_ref;
            model_residue = 0;
            return;
        end

        present = model_trim[k];
        m = model_sar(k, present);
        error = 4 * m - model_ref;
        best = present;
        for (int candidate = 0; candidate < 4; candidate++) begin
            int cost = abs_int(error + 16 * (candidate - present) + model_residue);
            int best_cost = abs_int(error + 16 * (best - present) + model_residue);
            if (cost < best_cost || (cost == best_cost && abs_int(candidate - present) < abs_int(best - present)))
                best = candidate;
        end
        for (int candidate = 0; candidate < 4; candidate++)
            if (candidate != best && abs_int(error + 16 * (candidate - present) + model_residue)
                                  == abs_int(error + 16 * (best - present) + model_residue))
                model_ties++;
        value = error + 16 * (best - present) + model_residue;
        if (value > 64 || value < -64) model_saturations++;
        model_residue = (value > 64) ? 64 : (value < -64) ? -64 : value;
        model_eps[k] = error + 16 * (best - present);
        model_trim[k] = best;

        if (k == 15) begin
            sum = 0;
            for (int j = 1; j <= 15; j++) sum += model_trim[j];
            if (sum <= 20 || sum >= 25) begin
                step = int'((sum - 22.5) / 7.5 * 4.0);
                if (step > 4) step = 4;
                if (step < -4) step = -4;
                model_ref -= step;
                if (model_ref < 0) model_ref = 0;
                if (model_ref > 255) model_ref = 255;
            end
        end
    endtask

    // Controller state read through the hierarchy
    function automatic int dut_trim(input int k);
        return dut.trim[k];
    endfunction

    function automatic int dut_eps(input int k);
        return int'($signed(dut.unit_error[k]));
    endfunction

    function automatic int dut_residue();
        return int'($signed(dut.residue));
    endfunction

    function automatic int dut_spare_error();
        return int'($signed(dut.spare_error));
    endfunction

    function automatic bit state_matches_model();
        bit ok = 1'b1;
        for (int k = 1; k <= 15; k++)
            ok &= (dut_trim(k) == model_trim[k]) && (dut_eps(k) == model_eps[k]);
        ok &= dut_residue() == model_residue;
        ok &= int'(dut.reference) == model_ref;
        ok &= dut_spare_error() == model_spare_error;
        return ok;
    endfunction

    task automatic show_state(input string tag);
        string line;
        line = "";
        for (int k = 1; k <= 15; k++) line = {line, $sformatf(" %0d/%0d", dut_trim(k), dut_eps(k))};
        $display("    %s dut trim/eps%s r %0d REF %0d e_s %0d", tag, line, dut_residue(), dut.reference, dut_spare_error());
        line = "";
        for (int k = 1; k <= 15; k++) line = {line, $sformatf(" %0d/%0d", model_trim[k], model_eps[k])};
        $display("    %s model trim/eps%s r %0d REF %0d e_s %0d", tag, line, model_residue, model_ref, model_spare_error);
    endtask

    // Check every clock at the falling edge
    logic [7:0] code_seen;
    logic [15:0] w_last;
    bit monitor_on = 1'b0;

    bit live = 1'b0;
    bit deciding = 1'b0;
    int deciding_slot = 0;

    always @(posedge clk) begin
        code_seen <= code;
        live <= dut.rst_sync;
    end

    always @(negedge clk) if (monitor_on) begin
        if ((^{d, w, t1, t2, b, fine, sar_rst, strobe, pd_a, pass_done}) === 1'bx)
            check(1'b0, "unknown output");
    end

    always @(negedge clk) if (monitor_on && live) begin
        int k;
        bit written, trims_shown;

        // The swap edge after a decision clock writes the slot unless it aborts
        written = deciding && dut.running;
        if (written) begin
            model_slot(deciding_slot);
            write_count[deciding_slot]++;
            if (!state_matches_model()) begin
                check(1'b0, $sformatf("slot %0d write differs from the model", deciding_slot));
                show_state("after");
            end else passed++;
        end
        if (pass_done !== (written && deciding_slot == 15)) check(1'b0, "pass_done misplaced");

        if ($countones(w) != 1) check(1'b0, $sformatf("w = %h has not exactly one cell in the cal path", w));

        k = withdrawn();
        if (w != w_last && k > 0) begin
            expected_spare_trim = model_stand_in(k);
            stand_in_seen[k] = trim_of(0);
        end
        if (k == 0 && (d[0] !== 1'b0 || trim_of(0) != 2))
            check(1'b0, "idle spare is not at trim 2 with d[0] low");
        if (k > 0 && d[0] !== d[k])
            check(1'b0, $sformatf("spare does not take unit %0d's bit", k));
        if (k > 0 && trim_of(0) != expected_spare_trim)
            check(1'b0, $sformatf("spare trim %0d for unit %0d, expected %0d", trim_of(0), k, expected_spare_trim));

        for (int j = 1; j <= 15; j++)
            if (d[j] !== (code_seen[7:4] >= j)) check(1'b0, $sformatf("d[%0d] wrong for code %0d", j, code_seen));
        if (b !== code_seen[3:0]) check(1'b0, "b wrong");

        trims_shown = 1'b1;
        for (int j = 1; j <= 15; j++) trims_shown &= trim_of(j) == model_trim[j];
        if (!trims_shown) check(1'b0, "unit trim outputs differ from the written trims");

        deciding = dut.running && dut.phase == LAST_PHASE;
        deciding_slot = dut.slot;
        w_last = w;
    end

    // Check that fine moves only in reset and settles for half a clock before
    // one whole clock of integration
    realtime fine_moved = 0.0, reset_released = 0.0, strobe_rose = 0.0;

    always @(fine) if (monitor_on && live) begin
        fine_moved = $realtime;
        #1 if (sar_rst !== 1'b1) check(1'b0, "fine changed while the cal node integrated");
    end

    always @(negedge sar_rst) if (monitor_on && live) begin
        reset_released = $realtime;
        if (reset_released - fine_moved < PERIOD / 2)
            check(1'b0, $sformatf("fine settled for %0.1f ns before integration", reset_released - fine_moved));
    end

    always @(posedge strobe) if (monitor_on && live) begin
        strobe_rose = $realtime;
        if (sar_rst !== 1'b0 || strobe_rose - reset_released != PERIOD)
            check(1'b0, $sformatf("strobe after %0.1f ns of integration", strobe_rose - reset_released));
    end

    always @(negedge strobe) if (monitor_on && live) begin
        if ($realtime - strobe_rose != PERIOD / 2)
            check(1'b0, $sformatf("strobe %0.1f ns wide", $realtime - strobe_rose));
    end

    // Stimulus helpers
    task automatic clocks(input int n);
        repeat (n) @(negedge clk);
        #1;
    endtask

    task automatic wait_phase(input int slot, input int phase);
        do @(negedge clk); while (!(dut.running && dut.slot == slot && dut.phase == phase));
        #1;
    endtask

    task automatic wait_pass();
        do @(negedge clk); while (!pass_done);
        #1;
    endtask

    // Count rising edges until the first strobe
    task automatic edges_to_first_strobe(output int edges);
        edges = 0;
        do begin
            @(posedge clk);
            #1;
            edges++;
        end while (!strobe && edges < 1000);
    endtask

    // Count rising edges until pd_a takes a level
    task automatic edges_to_pd_a(input bit level, output int edges);
        edges = 0;
        do begin
            @(posedge clk);
            #1;
            edges++;
        end while (pd_a !== level && edges < 1000);
    endtask

    task automatic apply_reset();
        rst_n = 1'b0;
        #1;
        check(w == 16'h0001 && t2 == 16'hffff && t1 == 0 && d == 0 && sar_rst && !strobe && pd_a && !pass_done && fine == 40,
              "outputs not at their reset values while rst_n is low");
        model_reset();
        clocks(2);
    endtask

    // Release reset and check the wake and start delay that follow
    task automatic release_reset();
        int edges;
        rst_n = 1'b1;
        edges_to_pd_a(1'b0, edges);
        check(edges == 6, $sformatf("pd_a fell %0d edges after rst_n rose, expected 6", edges));
        edges_to_first_strobe(edges);
        check(edges == START_CLOCKS + 6, $sformatf("first strobe %0d edges after pd_a fell, expected %0d", edges, START_CLOCKS + 6));
    endtask

    task automatic set_cells(input real spare);
        cell_error[0] = spare;
        for (int k = 1; k <= 15; k++) cell_error[k] = units[k];
    endtask

    // Worked cases, quarter fine units
    int  expect_trim [1:15];
    int  expect_eps [1:15];
    int  expect_stand [1:15];

    task automatic check_worked(input string name, input int residue, input int reference);
        bit trims_ok = 1'b1, eps_ok = 1'b1;
        for (int k = 1; k <= 15; k++) begin
            trims_ok &= dut_trim(k) == expect_trim[k];
            eps_ok &= dut_eps(k) == expect_eps[k];
        end
        check(trims_ok, {name, ": trims"});
        check(eps_ok, {name, ": unit errors"});
        check(dut_residue() == residue, $sformatf("%s: residue %0d, expected %0d", name, dut_residue(), residue));
        check(int'(dut.reference) == reference, $sformatf("%s: REF %0d, expected %0d", name, dut.reference, reference));
        if (!(trims_ok && eps_ok)) show_state(name);
    endtask

    task automatic check_stand_ins(input string name);
        bit ok = 1'b1;
        for (int k = 1; k <= 15; k++) ok &= stand_in_seen[k] == expect_stand[k];
        check(ok, {name, ": spare stand-in trims"});
    endtask

    // Sample one slot at every half clock from its first rising edge
    task automatic check_slot_timing(input int slot);
        string      reset_seen, strobe_seen, fine_seen;
        logic [5:0] fine_before;

        reset_seen = "";
        strobe_seen = "";
        fine_seen = "";
        wait_phase(slot == 0 ? 15 : slot - 1, LAST_PHASE);
        fine_before = fine;
        for (int phase = 0; phase <= LAST_PHASE; phase++) begin
            @(posedge clk) #1;
            reset_seen = {reset_seen, sar_rst ? "1" : "0"};
            strobe_seen = {strobe_seen, strobe ? "1" : "0"};
            fine_seen = {fine_seen, fine != fine_before ? "*" : "."};
            fine_before = fine;
            @(negedge clk) #1;
            reset_seen = {reset_seen, sar_rst ? "1" : "0"};
            strobe_seen = {strobe_seen, strobe ? "1" : "0"};
            fine_seen = {fine_seen, fine != fine_before ? "*" : "."};
            fine_before = fine;
        end
        $display("  sar_rst %s", reset_seen);
        $display("  strobe  %s", strobe_seen);
        $display("  fine    %s", fine_seen);
        check(reset_seen == "111111111100010001000100010001000111", "sar_rst timing within a slot");
        check(strobe_seen == "000000000000100010001000100010001000", "strobe timing within a slot");
        check(fine_seen == ".........*...*...*...*...*...*...*..", "fine timing within a slot");
    endtask

    // Watch pd_a for any low level while rst_n is low
    bit pd_a_fell_in_reset = 1'b0;

    always @(negedge rst_n) #1 if (pd_a !== 1'b1) pd_a_fell_in_reset = 1'b1;

    always @(negedge pd_a) if (rst_n !== 1'b1) pd_a_fell_in_reset = 1'b1;

    // Tests
    int  seed = 20251;
    int  edges, writes_before, last_ref, spare_m;
    int  snap_trim [1:15];
    int  snap_eps [1:15];
    int  snap_residue, snap_ref;
    bit  same;

    initial begin
        for (int k = 0; k < 16; k++) cell_error[k] = 0.0;
        for (int k = 0; k < 16; k++) write_count[k] = 0;
        model_reset();
        w_last = 16'h0001;
        $timeformat(-9, 0, " ns", 0);

        $display("reset");
        #10 apply_reset();
        monitor_on = 1'b1;
        cal_en = 1'b1;
        release_reset();

        $display("SAR timing within a slot, half clocks from the swap edge");
        check_slot_timing(3);

        $display("worked case: ideal cells");
        wait_pass();
        expect_trim = '{2, 1, 2, 1, 2, 1, 2, 1, 2, 1, 2, 1, 2, 1, 2};
        expect_eps  = '{8, -8, 8, -8, 8, -8, 8, -8, 8, -8, 8, -8, 8, -8, 8};
        check_worked("ideal pass 1", 8, 152);
        wait_pass();
        expect_stand = '{2, 1, 2, 1, 2, 1, 2, 1, 2, 1, 2, 1, 2, 1, 2};
        check_worked("ideal pass 2", 8, 152);
        check_stand_ins("ideal pass 2");

        $display("worked case: every unit 5 fine units weak");
        @(negedge clk) #20;
        rst_n = 1'b0;
        #1 check(w == 16'h0001 && t2 == 16'hffff && t1 == 0 && !pass_done && pd_a,
                 "asynchronous reset did not clear the outputs before a clock edge");
        model_reset();
        for (int k = 1; k <= 15; k++) units[k] = -5.0;
        set_cells(0.0);
        clocks(2);
        release_reset();
        wait_pass();
        expect_trim = '{3, 2, 3, 3, 3, 2, 3, 3, 3, 2, 3, 3, 3, 2, 3};
        expect_eps  = '{4, -12, 4, 4, 4, -12, 4, 4, 4, -12, 4, 4, 4, -12, 4};
        check_worked("weak pass 1", -4, 148);
        wait_pass();
        expect_trim = '{3, 2, 3, 2, 3, 2, 3, 2, 3, 2, 3, 2, 3, 2, 3};
        expect_eps  = '{8, -8, 8, -8, 8, -8, 8, -8, 8, -8, 8, -8, 8, -8, 8};
        expect_stand = '{2, 1, 2, 2, 2, 1, 2, 2, 2, 1, 2, 2, 2, 1, 2};
        check_worked("weak pass 2", 8, 144);
        check(dut_spare_error() == 12, "weak pass 2: spare error");
        check_stand_ins("weak pass 2");

        $display("worked case: saturated SAR, trims and residue");
        apply_reset();
        for (int k = 1; k <= 15; k++) units[k] = 0.0;
        units[1] = 30.0;
        units[2] = -30.0;
        set_cells(0.0);
        release_reset();
        wait_pass();
        expect_trim = '{0, 3, 3, 2, 2, 1, 2, 1, 2, 1, 2, 1, 2, 1, 2};
        expect_eps  = '{68, -96, 24, 8, 8, -8, 8, -8, 8, -8, 8, -8, 8, -8, 8};
        check_worked("saturated pass 1", 8, 151);
        wait_pass();
        expect_trim = '{0, 3, 3, 2, 1, 2, 1, 2, 1, 1, 2, 1, 2, 1, 2};
        expect_eps  = '{97, -95, 25, 9, -7, 9, -7, 9, -7, -7, 9, -7, 9, -7, 9};
        expect_stand = '{3, 0, 3, 2, 2, 1, 2, 1, 2, 1, 2, 1, 2, 1, 2};
        check_worked("saturated pass 2", 6, 151);
        check_stand_ins("saturated pass 2");

        $display("random cells against the model");
        for (int trial = 0; trial < 6; trial++) begin
            apply_reset();
            offset = 0.125 + ($unsigned($random(seed)) % 16) / 4.0 - 2.0;
            for (int k = 1; k <= 15; k++) units[k] = (($unsigned($random(seed)) % 97) - 48.0) / 4.0;
            set_cells((($unsigned($random(seed)) % 33) - 16.0) / 4.0);
            release_reset();
            repeat (3) wait_pass();
            $display("  set %0d: REF %0d, residue %0d", trial, dut.reference, dut_residue());
        end
        $display("  %0d tied decisions and %0d saturated residues so far", model_ties, model_saturations);
        check(model_ties > 0 && model_saturations > 0, "ties and residue saturation not reached");

        // The write at the end of the slot is kept only when pd_sync is still
        // low at that edge, so pd may arrive up to the clock of the last strobe
        $display("pd at every clock of slot 5");
        for (int phase = 0; phase <= LAST_PHASE; phase++) begin
            wait_phase(5, 0);
            for (int k = 1; k <= 15; k++) begin
                snap_trim[k] = dut_trim(k);
                snap_eps[k] = dut_eps(k);
            end
            snap_residue = dut_residue();
            snap_ref = dut.reference;
            writes_before = write_count[5];
            if (phase > 0) wait_phase(5, phase);
            #20 pd = 1'b1;

            edges = 0;
            do begin
                @(posedge clk);
                #1;
                edges++;
                if (edges == 3)
                    check(w == 16'h0001 && sar_rst && !strobe, $sformatf("phase %0d: slot not aborted on the third edge", phase));
            end while (!pd_a && edges < 20);
            check(edges == 4, $sformatf("phase %0d: pd_a high %0d edges after pd, expected 4", phase, edges));

            clocks(10);
            check(pd_a && w == 16'h0001 && sar_rst, $sformatf("phase %0d: not held in power-down", phase));
            if (phase <= LAST_PHASE - 2) begin
                same = 1'b1;
                for (int k = 1; k <= 15; k++) same &= dut_trim(k) == snap_trim[k] && dut_eps(k) == snap_eps[k];
                same &= dut_residue() == snap_residue && int'(dut.reference) == snap_ref;
                check(same, $sformatf("phase %0d: state written although pd arrived before the last strobe", phase));
            end
            check(write_count[5] - writes_before == (phase >= LAST_PHASE - 1 ? 1 : 0),
                  $sformatf("phase %0d: slot 5 written %0d times", phase, write_count[5] - writes_before));
            check(state_matches_model(), $sformatf("phase %0d: state differs from the model after pd", phase));

            pd = 1'b0;
            edges_to_pd_a(1'b0, edges);
            check(edges == 4, $sformatf("phase %0d: pd_a low %0d edges after pd fell, expected 4", phase, edges));
            edges_to_first_strobe(edges);
            check(edges == START_CLOCKS + 6,
                  $sformatf("phase %0d: first strobe %0d edges after pd_a fell, expected %0d", phase, edges, START_CLOCKS + 6));
        end

        // cal_en is read at every edge, so a drop in the last clock of slot 7
        // still stops its write; clock 18 is the first of slot 8
        $display("cal_en low at every clock of slot 7");
        for (int clock = 0; clock <= LAST_PHASE + 1; clock++) begin
            wait_phase(7, 0);
            writes_before = write_count[7];
            if (clock > LAST_PHASE) wait_phase(8, 0);
            else if (clock > 0) wait_phase(7, clock);
            #20 cal_en = 1'b0;
            @(posedge clk) #1;
            check(w == 16'h0001 && sar_rst && !strobe, $sformatf("clock %0d: cal_en low did not abort", clock));
            clocks(3);
            check(write_count[7] - writes_before == (clock > LAST_PHASE ? 1 : 0),
                  $sformatf("clock %0d: slot 7 written %0d times", clock, write_count[7] - writes_before));
            cal_en = 1'b1;
            edges_to_first_strobe(edges);
            check(edges == 7, $sformatf("clock %0d: first strobe %0d edges after cal_en rose, expected 7", clock, edges));
        end

        $display("REF kept across a wake");
        wait_pass();
        last_ref = dut.reference;
        cell_error[0] += 3.0;
        spare_m = model_sar(0, 2);
        check(4 * spare_m - 8 != last_ref, "the moved spare would leave REF where it is");
        clocks(5);
        pd = 1'b1;
        clocks(20);
        pd = 1'b0;
        wait_phase(1, 0);
        check(int'(dut.reference) == last_ref, $sformatf("REF %0d after wake, expected %0d", dut.reference, last_ref));
        check(dut_spare_error() == 4 * spare_m - last_ref, "spare error after wake");

        $display("REF from the spare after reset");
        apply_reset();
        release_reset();
        wait_phase(1, 0);
        check(int'(dut.reference) == 4 * spare_m - 8, $sformatf("REF %0d after reset, expected %0d", dut.reference, 4 * spare_m - 8));
        check(dut_spare_error() == 8, "spare error after reset");

        $display("pd_a held in reset with pd low and the clock running");
        @(negedge clk) #20;
        pd_a_fell_in_reset = 1'b0;
        rst_n = 1'b0;
        model_reset();
        clocks(20);
        check(!pd_a_fell_in_reset, "pd_a fell while rst_n was low with the clock running");

        $display("pd high through the release of reset");
        pd = 1'b1;
        clocks(2);
        rst_n = 1'b1;
        clocks(40);
        check(pd_a && !strobe && w == 16'h0001, "pd_a fell or calibration started with pd high after reset");
        pd = 1'b0;
        edges_to_pd_a(1'b0, edges);
        check(edges == 4, $sformatf("pd_a low %0d edges after pd fell, expected 4", edges));
        edges_to_first_strobe(edges);
        check(edges == START_CLOCKS + 6, $sformatf("first strobe %0d edges after pd_a fell, expected %0d", edges, START_CLOCKS + 6));

        $display("reset during a power-down with the clock stopped");
        pd = 1'b1;
        edges_to_pd_a(1'b1, edges);
        clocks(4);
        clock_on = 1'b0;
        #(10 * PERIOD);
        pd_a_fell_in_reset = 1'b0;
        rst_n = 1'b0;
        #(10 * PERIOD);
        pd = 1'b0;
        #(10 * PERIOD);
        check(clk === 1'b0 && pd_a === 1'b1 && !pd_a_fell_in_reset, "pd_a fell at a reset with the clock stopped");
        model_reset();
        clock_on = 1'b1;
        clocks(10);
        check(!pd_a_fell_in_reset, "pd_a fell in reset when the clock restarted");
        release_reset();

        // Finish normally even after failures, because the make target judges
        // them against the listed misses
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    // Stop a hung run by clock count
    initial begin
        repeat (WATCHDOG_CLOCKS) @(posedge clk);
        $display("  FAIL at %0t: stopped by its watchdog after %0d clocks", $realtime, WATCHDOG_CLOCKS);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "controller testbench stopped by its watchdog");
    end

endmodule
