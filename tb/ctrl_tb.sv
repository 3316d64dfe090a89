// Controller calibration testbench

`timescale 1ns/1ps

module ctrl_tb;

    localparam int PERIOD = 100;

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

    always #(PERIOD / 2) clk = ~clk;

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
    int  shown_trim [1:15];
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
            shown_trim[k] = 2;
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
        bit trims_shown;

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
        for (int j = 1; j <= 15; j++) trims_shown &= trim_of(j) == shown_trim[j];
        if (!trims_shown) check(1'b0, "unit trim outputs differ from the written trims");

        if (strobe && sar_rst) check(1'b0, "strobe during SAR reset");
        if (pass_done !== (dut.running && dut.phase == 23 && dut.slot == 15)) check(1'b0, "pass_done misplaced");

        if (dut.running && dut.phase == 23) begin
            model_slot(dut.slot);
            write_count[dut.slot]++;
            if (!state_matches_model()) begin
                check(1'b0, $sformatf("slot %0d write differs from the model", dut.slot));
                show_state("after");
            end else passed++;
        end

        for (int j = 1; j <= 15; j++) shown_trim[j] = model_trim[j];
        w_last = w;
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

    // Count rising edges until fine first leaves zero
    task automatic edges_to_first_trial(output int edges);
        edges = 0;
        do begin
            @(posedge clk);
            #1;
            edges++;
        end while (fine == 0 && edges < 1000);
    endtask

    task automatic apply_reset();
        rst_n = 1'b0;
        #1;
        check(w == 16'h0001 && t2 == 16'hffff && t1 == 0 && d == 0 && sar_rst && !strobe && !pd_a && !pass_done && fine == 0,
              "outputs not at their reset values while rst_n is low");
        model_reset();
        clocks(2);
    endtask

    task automatic release_reset(output int edges);
        rst_n = 1'b1;
        edges_to_first_trial(edges);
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
        release_reset(edges);
        check(edges == 70, $sformatf("first SAR trial %0d edges after rst_n rose, expected 70", edges));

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
        #1 check(w == 16'h0001 && t2 == 16'hffff && t1 == 0 && !pass_done,
                 "asynchronous reset did not clear the outputs before a clock edge");
        model_reset();
        for (int k = 1; k <= 15; k++) units[k] = -5.0;
        set_cells(0.0);
        clocks(2);
        release_reset(edges);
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
        release_reset(edges);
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
            release_reset(edges);
            repeat (3) wait_pass();
            $display("  set %0d: REF %0d, residue %0d", trial, dut.reference, dut_residue());
        end
        $display("  %0d tied decisions and %0d saturated residues so far", model_ties, model_saturations);
        check(model_ties > 0 && model_saturations > 0, "ties and residue saturation not reached");

        $display("pd at every clock of slot 5");
        for (int phase = 0; phase < 24; phase++) begin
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
            if (phase <= 20) begin
                same = 1'b1;
                for (int k = 1; k <= 15; k++) same &= dut_trim(k) == snap_trim[k] && dut_eps(k) == snap_eps[k];
                same &= dut_residue() == snap_residue && int'(dut.reference) == snap_ref;
                check(same, $sformatf("phase %0d: state written although pd arrived before the decision", phase));
            end
            check(write_count[5] - writes_before == (phase >= 21 ? 1 : 0),
                  $sformatf("phase %0d: slot 5 written %0d times", phase, write_count[5] - writes_before));
            check(state_matches_model(), $sformatf("phase %0d: state differs from the model after pd", phase));

            pd = 1'b0;
            edges = 0;
            do begin
                @(posedge clk);
                #1;
                edges++;
            end while (pd_a && edges < 20);
            check(edges == 4, $sformatf("phase %0d: pd_a low %0d edges after pd fell, expected 4", phase, edges));
            edges_to_first_trial(edges);
            check(edges == 68, $sformatf("phase %0d: first SAR trial %0d edges after pd_a fell, expected 68", phase, edges));
        end

        $display("cal_en low at every clock of slot 7");
        for (int phase = 0; phase < 24; phase++) begin
            wait_phase(7, 0);
            writes_before = write_count[7];
            if (phase > 0) wait_phase(7, phase);
            #20 cal_en = 1'b0;
            @(posedge clk) #1;
            check(w == 16'h0001 && sar_rst && !strobe, $sformatf("phase %0d: cal_en low did not abort", phase));
            clocks(3);
            check(write_count[7] - writes_before == (phase == 23 ? 1 : 0),
                  $sformatf("phase %0d: slot 7 written %0d times", phase, write_count[7] - writes_before));
            cal_en = 1'b1;
            edges_to_first_trial(edges);
            check(edges == 5, $sformatf("phase %0d: first SAR trial %0d edges after cal_en rose, expected 5", phase, edges));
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
        release_reset(edges);
        wait_phase(1, 0);
        check(int'(dut.reference) == 4 * spare_m - 8, $sformatf("REF %0d after reset, expected %0d", dut.reference, 4 * spare_m - 8));
        check(dut_spare_error() == 8, "spare error after reset");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0) $fatal(1, "controller testbench failed");
        $finish(0);
    end

    // Stop a hung run by clock count
    initial begin
        repeat (200000) @(posedge clk);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "controller testbench timed out");
    end

endmodule
