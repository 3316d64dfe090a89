// Controller testbench against the model's vectors

`timescale 1ns/1ps

module ctrl_tb;

    localparam int PERIOD = 100;
    localparam int LAST_PHASE = 17;
    localparam int START_CLOCKS = 32;
    localparam int WATCHDOG_CLOCKS = 60000;
    localparam int MAX_LINES = 512;
    localparam int CODE_WORDS = 4096;
    localparam int ADDR_REF = 16;
    localparam int ADDR_CONTROL = 17;
    localparam int ADDR_STATUS = 18;
    localparam int OUTPUT_BITS = 86;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic [7:0] code = 8'bx;
    logic       pd = 1'bx;
    logic       cal_en = 1'bx;
    logic       cmp = 1'bx;
    logic [4:0] addr = 5'bx;
    logic [7:0] wdata = 8'bx;
    logic       we = 1'bx;

    wire [7:0]  rdata;
    wire [15:0] d, w, t1, t2;
    wire [3:0]  b;
    wire [5:0]  fine;
    wire        sar_rst, strobe, pd_a, pass_done;

    lamcaldac_ctrl dut (.*);

    // Clock unknown, running, or stopped low
    localparam int CLOCK_UNKNOWN = 0, CLOCK_RUNNING = 1, CLOCK_STOPPED = 2;
    int clock_mode = CLOCK_UNKNOWN;

    always #(PERIOD / 2)
        case (clock_mode)
            CLOCK_RUNNING: clk = (clk === 1'b1) ? 1'b0 : 1'b1;
            CLOCK_STOPPED: clk = 1'b0;
            default:       clk = 1'bx;
        endcase

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("  FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // Vectors from the model
    logic [63:0] decisions [0:63];
    logic [7:0]  codes [0:CODE_WORDS - 1];
    int line_count = 0;
    int line_pass [MAX_LINES];
    int line_slot [MAX_LINES];
    int line_code [MAX_LINES];
    int line_ref [MAX_LINES];
    int line_trim [MAX_LINES];
    int line_stand [MAX_LINES];

    task automatic load_vectors();
        string folder, path;
        int    handle, fields, pass_number, slot, sar, reference, trim, stand;
        if (!$value$plusargs("vectors=%s", folder)) folder = "build/tb/vectors";
        $display("reading vectors from %s", folder);
        path = {folder, "/decisions.hex"};
        $readmemh(path, decisions);
        path = {folder, "/codes.hex"};
        $readmemh(path, codes);
        if ((^decisions[63]) === 1'bx || (^codes[CODE_WORDS - 1]) === 1'bx)
            $fatal(1, "decisions.hex or codes.hex in %s is missing or short", folder);
        path = {folder, "/slots.txt"};
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "cannot open %s", path);
        while (line_count < MAX_LINES) begin
            fields = $fscanf(handle, "%d %d %d %d %d %d\n", pass_number, slot, sar, reference, trim, stand);
            if (fields != 6) break;
            line_pass[line_count] = pass_number;
            line_slot[line_count] = slot;
            line_code[line_count] = sar;
            line_ref[line_count] = reference;
            line_trim[line_count] = trim;
            line_stand[line_count] = stand;
            line_count++;
        end
        $fclose(handle);
        if (line_count < 16) $fatal(1, "%s holds %0d slot writes, too few", path, line_count);
        $display("  %0d slot writes over %0d passes", line_count, line_pass[line_count - 1]);
    endtask

    // Codes from the vectors, one a clock, away from the edges
    int  code_index = 0;
    bit  stimulus_on = 1'b0;

    always @(posedge clk) if (stimulus_on) begin
        #30 code = codes[code_index];
        code_index = (code_index + 1) % CODE_WORDS;
    end

    // Calibration arithmetic needed for the stand-in after a port write
    function automatic int round_steps(input int x);
        int magnitude;
        magnitude = ((x < 0 ? -x : x) + 7) >>> 4;
        return x < 0 ? -magnitude : magnitude;
    endfunction

    function automatic int stand_in_of(input int unit_error, input int spare_error);
        int steps;
        steps = round_steps(unit_error - spare_error);
        if (steps < -2) steps = -2;
        if (steps > 1) steps = 1;
        return steps + 2;
    endfunction

    // Reference model of the controller's timing and stored state, driven
    // from the inputs alone and stepped at every rising edge
    bit s_rst_meta, s_rst_sync;
    bit s_pd_meta, s_pd_sync, s_pd_aborted, s_pd_a;
    bit s_cal_meta, s_cal_sync;
    bit s_servo_hold, s_cal_hold;
    bit s_running;
    int s_slot, s_phase, s_delay;

    int m_trim [0:15];
    int m_error [1:15];
    int m_spare_error, m_spare_reg, m_ref;
    bit m_pending;
    int m_passes;
    bit m_rail_seen, m_rail_last, m_ignored;

    logic [15:0] e_d, e_w, e_t1, e_t2;
    logic [3:0]  e_b;
    logic        e_pass_done, e_strobe;
    logic [7:0]  e_rdata;

    int  line_index = 0;
    int  write_count [0:15];
    int  conversion_code = 0;
    int  expected_trial = 0;
    bit  monitor_on = 1'b0;
    bit  last_edge_wrote = 1'b0;
    bit  last_edge_started = 1'b0;
    int  accepted_writes = 0;
    int  refused_writes = 0;

    function automatic logic [7:0] register_value(input int address);
        if (address == 0) return 8'(m_spare_reg);
        if (address < ADDR_REF) return 8'(m_trim[address]);
        if (address == ADDR_REF) return 8'(m_ref);
        if (address == ADDR_CONTROL) return {6'b0, s_cal_hold, s_servo_hold};
        if (address == ADDR_STATUS) return {1'b0, m_ignored, m_rail_last, !m_pending, 4'(m_passes)};
        return 8'b0;
    endfunction

    task automatic reset_model();
        s_rst_meta = 0;
        s_rst_sync = 0;
        {s_pd_a, s_pd_aborted, s_pd_sync, s_pd_meta} = 4'b1111;
        {s_cal_sync, s_cal_meta} = 2'b00;
        {s_cal_hold, s_servo_hold} = 2'b00;
        s_running = 0;
        s_slot = 0;
        s_phase = 0;
        s_delay = 0;
        for (int k = 0; k < 16; k++) m_trim[k] = 2;
        for (int k = 1; k < 16; k++) m_error[k] = 160;
        m_spare_error = 160;
        m_spare_reg = 2;
        m_ref = 160;
        m_pending = 1;
        m_passes = 0;
        m_rail_seen = 0;
        m_rail_last = 0;
        m_ignored = 0;
        e_d = 0;
        e_w = 16'h0001;
        e_t1 = 0;
        e_t2 = 16'hffff;
        e_b = 0;
        e_pass_done = 0;
        e_strobe = 0;
        e_rdata = 0;
        line_index = 0;
        conversion_code = 0;
    endtask

    always @(negedge rst_n) reset_model();

    // Check a slot write against the vectors and take the model's state from them
    task automatic slot_written(input int slot, input bit servo_held);
        int  line, next, previous_trim;
        bit  rail;
        write_count[slot]++;
        if (line_index >= line_count) begin
            check(1'b0, "slot written beyond the end of the vectors");
            return;
        end
        line = line_index;
        line_index++;
        if (line_slot[line] != slot) begin
            check(1'b0, $sformatf("slot %0d written where the vectors expect slot %0d", slot, line_slot[line]));
            return;
        end
        check(conversion_code == line_code[line],
              $sformatf("slot %0d of pass %0d converted code %0d, expected %0d", slot, line_pass[line], conversion_code, line_code[line]));

        rail = line_code[line] == 0 || line_code[line] == 63;
        if (slot == 0 && line == 0 && !m_pending) begin
            // REF written by the host before the first spare measurement
            // stands, and the units keep their errors, so the vectors stop
            // applying after this slot
            m_spare_error = 4 * line_code[line];
            m_spare_reg = stand_in_of(m_error[1], m_spare_error);
            line_index = line_count;
            return;
        end else if (slot == 0) begin
            if (m_pending)
                for (int k = 1; k < 16; k++) m_error[k] = line_ref[line];
            m_pending = 0;
            m_spare_error = 4 * line_code[line];
        end else begin
            previous_trim = m_trim[slot];
            m_trim[slot] = line_trim[line];
            m_error[slot] = 4 * line_code[line] + 16 * (line_trim[line] - previous_trim);
        end
        if (!(slot == 15 && servo_held)) m_ref = line_ref[line];

        if (slot == 15) begin
            $display("  pass %0d of the vectors written at %0t", line_pass[line], $realtime);
            m_rail_last = m_rail_seen || rail;
            m_rail_seen = 0;
            if (m_passes < 15) m_passes++;
        end else begin
            m_rail_seen = m_rail_seen || rail;
        end

        // The bench's own arithmetic must agree with the vectors
        next = (slot + 1) % 16;
        m_spare_reg = line_stand[line];
        if (next != 0 && stand_in_of(m_error[next], m_spare_error) != line_stand[line])
            check(1'b0, $sformatf("the bench's stand-in for unit %0d disagrees with slots.txt", next));
    endtask

    function automatic logic [15:0] thermometer(input logic [7:0] value);
        logic [15:0] bits;
        bits[0] = 1'b0;
        for (int k = 1; k < 16; k++) bits[k] = value[7:4] >= k;
        return bits;
    endfunction

    always @(posedge clk) if (monitor_on && rst_n === 1'b1) begin
        bit         rst_sync, pd_sync, pd_a_now, cal_sync, cal_hold, servo_hold, engine_ticks, abort, write, start, swapped;
        int         running_next, slot_next, phase_next, delay_next;
        logic [7:0] code_now;
        logic [4:0] addr_now;
        logic [7:0] wdata_now;
        logic       we_now;

        code_now = code;
        addr_now = addr;
        wdata_now = wdata;
        we_now = we;
        rst_sync = s_rst_sync;
        pd_sync = s_pd_sync;
        pd_a_now = s_pd_a;
        cal_sync = s_cal_sync;
        cal_hold = s_cal_hold;
        servo_hold = s_servo_hold;
        last_edge_wrote = 0;
        last_edge_started = 0;

        // Reset synchroniser
        {s_rst_sync, s_rst_meta} = {s_rst_meta, 1'b1};

        if (rst_sync) begin
            e_rdata = register_value(addr_now);

            // Synchronisers
            {s_pd_a, s_pd_aborted, s_pd_sync, s_pd_meta} = {s_pd_aborted, s_pd_sync, s_pd_meta, pd};
            {s_cal_sync, s_cal_meta} = {s_cal_meta, cal_en};

            // Engine, clocked only while pd_a was low
            engine_ticks = !pd_a_now;
            if (engine_ticks) begin
                abort = pd_sync || cal_hold || !cal_sync;
                running_next = s_running;
                slot_next = s_slot;
                phase_next = s_phase;
                delay_next = (pd_sync || pd_a_now) ? 0 : (s_delay != START_CLOCKS - 1) ? s_delay + 1 : s_delay;
                write = 0;
                start = 0;
                if (abort) begin
                    running_next = 0;
                    phase_next = 0;
                end else if (!s_running) begin
                    if (s_delay == START_CLOCKS - 1 && !pd_a_now) begin
                        running_next = 1;
                        phase_next = 0;
                        start = 1;
                    end
                end else begin
                    phase_next = s_phase + 1;
                    if (s_phase == LAST_PHASE) begin
                        write = 1;
                        phase_next = 0;
                        slot_next = (s_slot + 1) % 16;
                    end
                end

                if (write) begin
                    slot_written(s_slot, servo_hold);
                    last_edge_wrote = 1;
                end
                if (start) begin
                    m_spare_reg = (s_slot == 0) ? 2 : stand_in_of(m_error[s_slot], m_spare_error);
                    last_edge_started = 1;
                end

                s_running = running_next;
                s_slot = slot_next;
                s_phase = phase_next;
                s_delay = delay_next;

                // SAR trial expected at a strobe
                e_strobe = s_running && s_phase >= 6 && s_phase <= 16 && s_phase % 2 == 0;
                if (e_strobe) begin
                    if (s_phase == 6) conversion_code = 0;
                    expected_trial = conversion_code | (32 >> ((s_phase - 6) / 2));
                end
            end

            // Register port
            if (we_now && addr_now == ADDR_CONTROL) begin
                {s_cal_hold, s_servo_hold} = wdata_now[1:0];
            end else if (we_now && addr_now <= ADDR_REF) begin
                if (cal_hold || !cal_sync) begin
                    accepted_writes++;
                    if (addr_now == 0) begin
                        m_spare_reg = wdata_now[1:0];
                    end else if (addr_now < ADDR_REF) begin
                        m_error[addr_now] += 16 * (int'(wdata_now[1:0]) - m_trim[addr_now]);
                        m_trim[addr_now] = wdata_now[1:0];
                    end else begin
                        m_ref = wdata_now;
                        m_pending = 0;
                    end
                end else begin
                    refused_writes++;
                    m_ignored = 1;
                end
            end else if (!we_now && addr_now == ADDR_STATUS) begin
                m_ignored = 0;
            end

            // Code path
            if (engine_ticks) begin
                swapped = s_running && s_slot != 0;
                e_d = thermometer(code_now);
                e_d[0] = swapped ? e_d[s_slot] : 1'b0;
                e_w = swapped ? 16'(1) << s_slot : 16'h0001;
                e_b = code_now[3:0];
                for (int k = 1; k < 16; k++) begin
                    e_t1[k] = m_trim[k] & 1;
                    e_t2[k] = m_trim[k] >> 1;
                end
                e_t1[0] = swapped ? m_spare_reg & 1 : 1'b0;
                e_t2[0] = swapped ? m_spare_reg >> 1 : 1'b1;
                e_pass_done = last_edge_wrote && s_slot == 0;
            end
        end

        #1 check_outputs();
    end

    // Outputs against the model after every rising edge
    task automatic check_outputs();
        if ((^{d, w, t1, t2, b, fine, sar_rst, strobe, pd_a, pass_done, rdata}) === 1'bx) begin
            check(1'b0, "unknown output");
            return;
        end
        if (pd_a !== s_pd_a) check(1'b0, $sformatf("pd_a %b, expected %b", pd_a, s_pd_a));
        if (w !== e_w) check(1'b0, $sformatf("w %h, expected %h", w, e_w));
        if (d !== e_d) check(1'b0, $sformatf("d %h, expected %h", d, e_d));
        if (b !== e_b) check(1'b0, $sformatf("b %h, expected %h", b, e_b));
        if (t1[15:1] !== e_t1[15:1] || t2[15:1] !== e_t2[15:1])
            check(1'b0, $sformatf("unit trims t2 %h t1 %h, expected t2 %h t1 %h", t2 & 16'hfffe, t1 & 16'hfffe, e_t2 & 16'hfffe, e_t1 & 16'hfffe));
        if (t1[0] !== e_t1[0] || t2[0] !== e_t2[0])
            check(1'b0, $sformatf("spare trim %0d, expected %0d", {t2[0], t1[0]}, {e_t2[0], e_t1[0]}));
        if (pass_done !== e_pass_done) check(1'b0, $sformatf("pass_done %b, expected %b", pass_done, e_pass_done));
        if (strobe !== e_strobe) check(1'b0, $sformatf("strobe %b, expected %b", strobe, e_strobe));
        if (e_strobe && strobe && fine !== 6'(expected_trial))
            check(1'b0, $sformatf("SAR trial %0d, expected %0d", fine, expected_trial));
        if (rdata !== e_rdata) check(1'b0, $sformatf("rdata %h, expected %h", rdata, e_rdata));
        passed++;
    endtask

    // Answer each strobe from the decision table of the cell in the cal path
    function automatic int withdrawn();
        for (int k = 0; k < 16; k++)
            if (w[k]) return k;
        return -1;
    endfunction

    always @(posedge strobe) if (monitor_on) begin
        int target, trim;
        #5;
        target = withdrawn();
        if (target < 0 || $countones(w) != 1) begin
            check(1'b0, $sformatf("w %h has not exactly one cell in the cal path at a strobe", w));
            cmp = 1'b0;
        end else begin
            trim = {t2[target], t1[target]};
            if (target != s_slot) check(1'b0, $sformatf("cell %0d converted in slot %0d", target, s_slot));
            if (trim != m_trim[target]) check(1'b0, $sformatf("cell %0d converted at trim %0d, expected %0d", target, trim, m_trim[target]));
            cmp = decisions[4 * target + trim][fine];
            if (cmp) conversion_code = fine;
        end
    end

    // fine moves only while the cal node is held in reset, and settles for
    // half a clock before one whole clock of integration
    realtime fine_moved = 0.0, reset_released = 0.0, strobe_rose = 0.0;
    bit timing_on = 1'b0;

    always @(fine) if (timing_on && s_rst_sync) begin
        fine_moved = $realtime;
        #1 if (sar_rst !== 1'b1) check(1'b0, "fine changed while the cal node integrated");
    end

    always @(negedge sar_rst) if (timing_on && s_rst_sync) begin
        reset_released = $realtime;
        if (reset_released - fine_moved < PERIOD / 2)
            check(1'b0, $sformatf("fine settled for %0.1f ns before integration", reset_released - fine_moved));
    end

    always @(posedge strobe) if (timing_on && s_rst_sync) begin
        strobe_rose = $realtime;
        if (sar_rst !== 1'b0 || strobe_rose - reset_released != PERIOD)
            check(1'b0, $sformatf("strobe after %0.1f ns of integration", strobe_rose - reset_released));
    end

    always @(negedge strobe) if (timing_on && s_rst_sync) begin
        if ($realtime - strobe_rose != PERIOD / 2)
            check(1'b0, $sformatf("strobe %0.1f ns wide", $realtime - strobe_rose));
    end

    // Stimulus helpers
    task automatic clocks(input int n);
        repeat (n) @(negedge clk);
        #1;
    endtask

    task automatic wait_state(input int slot, input int phase);
        do @(negedge clk); while (!(s_running && s_slot == slot && s_phase == phase));
        #1;
    endtask

    task automatic wait_write(input int slot);
        do @(negedge clk); while (!(last_edge_wrote && s_slot == (slot + 1) % 16));
        #1;
    endtask

    task automatic wait_pass();
        wait_write(15);
    endtask

    // Rising edges until pd_a takes a level
    task automatic edges_to_pd_a(input bit level, output int count);
        count = 0;
        do begin
            @(posedge clk);
            #2;
            count++;
        end while (pd_a !== level && count < 1000);
    endtask

    // Rising edges until a slot starts, which the outputs follow from there
    task automatic edges_to_start(output int count);
        count = 0;
        do begin
            @(posedge clk);
            #2;
            count++;
        end while (!last_edge_started && count < 1000);
    endtask

    // Register port: inputs change 30 ns after a rising edge, and rdata
    // shows the register one edge after addr. Between accesses addr rests
    // on one register or alternates between REF and status, so that every
    // value they take is read.
    localparam int PARK_ALTERNATE = -1;
    int park_address = ADDR_REF;
    bit port_busy = 1'b0;

    function automatic logic [4:0] park_value();
        return park_address == PARK_ALTERNATE ? 5'(ADDR_REF) : 5'(park_address);
    endfunction

    always @(posedge clk) #30
        if (stimulus_on && !port_busy && park_address == PARK_ALTERNATE)
            addr = (addr == ADDR_REF) ? 5'(ADDR_STATUS) : 5'(ADDR_REF);

    task automatic port_write(input int address, input int value);
        port_busy = 1'b1;
        @(posedge clk) #30;
        addr = 5'(address);
        wdata = 8'(value);
        we = 1'b1;
        @(posedge clk) #30;
        we = 1'b0;
        wdata = 8'b0;
        addr = park_value();
        port_busy = 1'b0;
    endtask

    task automatic port_read(input int address, output int value);
        port_busy = 1'b1;
        @(posedge clk) #30;
        addr = 5'(address);
        we = 1'b0;
        @(posedge clk) #2;
        value = rdata;
        #28;
        addr = park_value();
        port_busy = 1'b0;
    endtask

    task automatic park(input int address);
        park_address = address;
        port_busy = 1'b1;
        @(posedge clk) #30;
        if (!we) addr = park_value();
        port_busy = 1'b0;
    endtask

    // Read every trim and REF and compare with what the model holds
    task automatic read_back(input string tag);
        int value, wrong;
        wrong = 0;
        for (int address = 0; address <= ADDR_REF; address++) begin
            port_read(address, value);
            if (8'(value) !== register_value(address)) begin
                wrong++;
                $display("    register %0d reads %0d, expected %0d", address, value, register_value(address));
            end
        end
        check(wrong == 0, $sformatf("%s: %0d registers read back wrong", tag, wrong));
    endtask

    function automatic int pattern_value(input int address, input int pattern);
        if (address == ADDR_REF) return pattern ? 8'ha5 : 8'h5a;
        return pattern ? 3 - address % 4 : address % 4;
    endfunction

    task automatic write_pattern(input int pattern);
        for (int address = 0; address <= ADDR_REF; address++)
            port_write(address, pattern_value(address, pattern));
    endtask

    int saved [0:ADDR_REF];

    task automatic save_registers();
        for (int address = 0; address <= ADDR_REF; address++) saved[address] = register_value(address);
    endtask

    task automatic restore_registers();
        for (int address = 0; address <= ADDR_REF; address++) port_write(address, saved[address]);
    endtask

    // An abort at one clock of a slot: the slot is written only when the
    // request reaches the synchroniser's output after the slot's last edge
    task automatic abort_at(input int slot, input int phase, input bit by_pd);
        int writes_before, count, aborted_slot, aborted_phase;
        aborted_slot = phase > LAST_PHASE ? (slot + 1) % 16 : slot;
        aborted_phase = phase > LAST_PHASE ? phase - LAST_PHASE - 1 : phase;
        wait_state(aborted_slot, aborted_phase);
        writes_before = write_count[aborted_slot];
        #20;
        if (by_pd) begin
            pd = 1'b1;
            edges_to_pd_a(1'b1, count);
            check(count == 4, $sformatf("slot %0d phase %0d: pd_a high %0d edges after pd, expected 4", slot, phase, count));
            clocks(10);
            check(w == 16'h0001 && sar_rst && !strobe, $sformatf("slot %0d phase %0d: not held in power-down", slot, phase));
            pd = 1'b0;
            edges_to_pd_a(1'b0, count);
            check(count == 4, $sformatf("slot %0d phase %0d: pd_a low %0d edges after pd fell, expected 4", slot, phase, count));
            edges_to_start(count);
            check(count == START_CLOCKS, $sformatf("slot %0d phase %0d: slot restarted %0d edges after pd_a fell, expected %0d", slot, phase, count, START_CLOCKS));
        end else begin
            cal_en = 1'b0;
            repeat (3) @(posedge clk);
            #2 check(w == 16'h0001 && sar_rst && !strobe, $sformatf("slot %0d clock %0d: cal_en low did not abort on the third edge", slot, phase));
            clocks(2);
            cal_en = 1'b1;
            edges_to_start(count);
            check(count == 3, $sformatf("slot %0d clock %0d: slot restarted %0d edges after cal_en rose, expected 3", slot, phase, count));
        end
        check(write_count[aborted_slot] - writes_before == (aborted_phase >= LAST_PHASE - 1 ? 1 : 0),
              $sformatf("slot %0d phase %0d: written %0d times", aborted_slot, aborted_phase, write_count[aborted_slot] - writes_before));
    endtask

    // Sample one slot at every half clock from its first rising edge
    task automatic check_slot_timing(input int slot);
        string      reset_seen, strobe_seen, fine_seen;
        logic [5:0] fine_before;

        reset_seen = "";
        strobe_seen = "";
        fine_seen = "";
        wait_state(slot == 0 ? 15 : slot - 1, LAST_PHASE);
        fine_before = fine;
        for (int phase = 0; phase <= LAST_PHASE; phase++) begin
            @(posedge clk) #2;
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

    task automatic apply_reset();
        @(negedge clk) #20;
        rst_n = 1'b0;
        #1 check(w == 16'h0001 && t2 == 16'hffff && t1 == 0 && d == 0 && sar_rst && !strobe && pd_a && !pass_done && fine == 40 && rdata == 0,
                 "outputs not at their reset values while rst_n is low");
        clocks(2);
    endtask

    // Release reset and check the wake and start delay that follow
    task automatic release_reset();
        int count;
        @(negedge clk) #20;
        rst_n = 1'b1;
        edges_to_pd_a(1'b0, count);
        check(count == 6, $sformatf("pd_a fell %0d edges after rst_n rose, expected 6", count));
    endtask

    // Watch pd_a for any low level while rst_n is low
    bit pd_a_fell_in_reset = 1'b0;

    always @(negedge rst_n) #1 if (pd_a !== 1'b1) pd_a_fell_in_reset = 1'b1;

    always @(negedge pd_a) if (rst_n !== 1'b1) pd_a_fell_in_reset = 1'b1;

    // Unknown outputs while reset is held with every other input unknown
    logic [OUTPUT_BITS - 1:0] unknown_seen = 0;
    int reset_unknowns = 0;

    task automatic sample_unknowns();
        logic [OUTPUT_BITS - 1:0] outputs;
        outputs = {d, w, t1, t2, b, fine, sar_rst, strobe, pd_a, pass_done, rdata};
        for (int k = 0; k < OUTPUT_BITS; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown_seen[k] = 1'b1;
    endtask

    task automatic reset_test();
        $display("reset with every other input unknown");
        #5 rst_n = 1'b0;
        repeat (10) #(PERIOD / 2) sample_unknowns();
        clock_mode = CLOCK_RUNNING;
        repeat (40) #(PERIOD / 2) sample_unknowns();
        reset_unknowns = $countones(unknown_seen);
        $display("  %0d of %0d output bits unknown at some point, before and over 20 clock edges", reset_unknowns, OUTPUT_BITS);
    endtask

    // Periodic aborts in the background
    bit periodic_cal_en = 1'b0;
    bit periodic_pd = 1'b0;

    always begin
        wait (periodic_cal_en || periodic_pd);
        if (periodic_cal_en) begin
            repeat (245) @(posedge clk);
            #20 if (periodic_cal_en) cal_en = 1'b0;
            repeat (5) @(posedge clk);
            #20 cal_en = 1'b1;
        end else begin
            repeat (280) @(posedge clk);
            #20 if (periodic_pd) pd = 1'b1;
            repeat (20) @(posedge clk);
            #20 pd = 1'b0;
        end
    end

    // Pass and write counts over a stretch of periodic aborts
    task automatic run_passes(input int passes, input string tag, input bit servo_expected);
        int writes_before [0:15];
        int ref_before, ref_moves, status;
        for (int k = 0; k < 16; k++) writes_before[k] = write_count[k];
        ref_before = m_ref;
        ref_moves = 0;
        for (int pass_number = 0; pass_number < passes; pass_number++) begin
            wait_pass();
            if (m_ref != ref_before) ref_moves++;
            ref_before = m_ref;
            $display("  %s: pass %0d done at %0t, REF %0d", tag, pass_number + 1, $realtime, m_ref);
        end
        check(write_count[14] - writes_before[14] == passes && write_count[15] - writes_before[15] == passes,
              $sformatf("%s: units 14 and 15 written %0d and %0d times in %0d passes", tag,
                        write_count[14] - writes_before[14], write_count[15] - writes_before[15], passes));
        if (servo_expected) check(ref_moves > 0, $sformatf("%s: the REF servo never moved", tag));
        port_read(ADDR_STATUS, status);
        check(status[3:0] == 4'(m_passes), $sformatf("%s: status counts %0d passes, expected %0d", tag, status[3:0], m_passes));
    endtask

    // Tests
    int count, value, unit, original, changed, normal_stand_in, moved_stand_in;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        for (int k = 0; k < 16; k++) write_count[k] = 0;
        load_vectors();
        reset_model();

        reset_test();

        // Known inputs with reset still held
        pd = 1'b0;
        cal_en = 1'b1;
        cmp = 1'b0;
        code = 8'd0;
        addr = 5'(ADDR_REF);
        wdata = 8'd0;
        we = 1'b0;
        stimulus_on = 1'b1;
        clocks(2);
        reset_model();
        monitor_on = 1'b1;

        $display("trims, REF and control written during reset");
        write_pattern(1);
        port_write(ADDR_CONTROL, 3);
        check(accepted_writes == 0 && refused_writes == 0, "the model took a write during reset");

        // Hold calibration off while reading back, which takes longer than the start delay
        cal_en = 1'b0;
        release_reset();
        timing_on = 1'b1;
        read_back("after reset");
        port_read(ADDR_CONTROL, value);
        check(value == 0, "control register written during reset");
        port_read(ADDR_STATUS, value);
        check(value == 0, $sformatf("status %h after reset", value));
        cal_en = 1'b1;

        $display("pd at every clock of slot 0 before REF is set");
        park(PARK_ALTERNATE);
        for (int phase = 0; phase <= LAST_PHASE; phase++) begin
            if (phase == LAST_PHASE - 1) check(m_pending, "REF set before slot 0 was first written");
            abort_at(0, phase, 1'b1);
        end
        park(ADDR_REF);

        $display("SAR timing within a slot, half clocks from the swap edge");
        check_slot_timing(3);

        $display("pd at every clock of slot 5");
        for (int phase = 0; phase <= LAST_PHASE; phase++) abort_at(5, phase, 1'b1);

        $display("pd at every clock of slot 15");
        for (int phase = 0; phase <= LAST_PHASE; phase++) abort_at(15, phase, 1'b1);

        $display("pattern written to every trim and REF with calibration held");
        wait_state(4, 3);
        port_write(ADDR_CONTROL, 2);
        save_registers();
        read_back("before the pattern");
        write_pattern(0);
        read_back("pattern 0");
        write_pattern(1);
        read_back("pattern 1");
        restore_registers();
        read_back("restored");
        port_write(ADDR_CONTROL, 0);

        $display("writes refused while calibration runs");
        wait_state(8, 2);
        original = m_trim[6];
        port_write(6, 3 - original);
        port_write(ADDR_REF, m_ref ^ 8'h11);
        check(m_ignored && m_trim[6] == original, "the model took a write while calibration ran");
        port_read(6, value);
        check(value == original, "trim written while calibration ran");
        port_read(ADDR_STATUS, value);
        check(value[6] == 1'b1, "refused write not flagged in status");
        port_read(ADDR_STATUS, value);
        check(value[6] == 1'b0, "refused-write flag not cleared by reading status");

        $display("a trim write moves the unit's stored error");
        unit = 9;
        wait_state(unit, 2);
        port_write(ADDR_CONTROL, 2);
        original = m_trim[unit];
        normal_stand_in = stand_in_of(m_error[unit], m_spare_error);
        changed = original;
        for (int candidate = 0; candidate < 4; candidate++)
            if (stand_in_of(m_error[unit] + 16 * (candidate - original), m_spare_error) != normal_stand_in) changed = candidate;
        port_write(unit, changed);
        moved_stand_in = stand_in_of(m_error[unit], m_spare_error);
        check(moved_stand_in != normal_stand_in, "the trim write chosen would not move the stand-in");
        port_write(ADDR_CONTROL, 0);
        wait_state(unit, 1);
        check({t2[0], t1[0]} == moved_stand_in && w[unit],
              $sformatf("stand-in %0d for unit %0d after its trim moved, expected %0d", {t2[0], t1[0]}, unit, moved_stand_in));
        port_write(ADDR_CONTROL, 2);
        port_write(unit, original);
        port_write(ADDR_CONTROL, 0);
        wait_state(unit, 1);
        check({t2[0], t1[0]} == normal_stand_in, "stand-in not restored with the trim");

        $display("reset in the middle of a pass");
        wait_state(9, 7);
        apply_reset();
        release_reset();

        $display("cal_en low at every clock of slot 0 before REF is set");
        park(PARK_ALTERNATE);
        for (int phase = 0; phase <= LAST_PHASE + 1; phase++) abort_at(0, phase, 1'b0);
        park(ADDR_REF);

        $display("servo held for one pass");
        for (int line = line_index; line < line_count; line++)
            if (line_slot[line] == 15 && line_ref[line] != line_ref[line - 1]) begin
                while (line_index < line - 8) wait_write(line_slot[line_index]);
                break;
            end
        port_write(ADDR_CONTROL, 1);
        original = m_ref;
        count = line_index;
        wait_pass();
        port_read(ADDR_REF, value);
        check(value == original && line_ref[line_index - 1] != original,
              $sformatf("REF %0d after a pass with the servo held, before it %0d, servo would give %0d", value, original, line_ref[line_index - 1]));
        port_write(ADDR_CONTROL, 3);
        port_write(ADDR_REF, line_ref[line_index - 1]);
        port_write(ADDR_CONTROL, 0);
        wait_write(3);

        $display("cal_en low at every clock of slot 7");
        for (int phase = 0; phase <= LAST_PHASE + 1; phase++) abort_at(7, phase, 1'b0);

        $display("cal_en low at every clock of slot 15");
        for (int phase = 0; phase <= LAST_PHASE + 1; phase++) abort_at(15, phase, 1'b0);

        $display("pd for 2 us every 30 us from reset");
        apply_reset();
        release_reset();
        park(PARK_ALTERNATE);
        periodic_pd = 1'b1;
        run_passes(2, "pd aborts", 1'b1);
        periodic_pd = 1'b0;
        wait (pd === 1'b0);

        $display("cal_en low for 0.5 us every 25 us");
        periodic_cal_en = 1'b1;
        run_passes(14, "cal_en aborts", 1'b1);
        periodic_cal_en = 1'b0;
        wait (cal_en === 1'b1);
        park(ADDR_REF);
        port_read(ADDR_STATUS, value);
        check(value[3:0] == 15, $sformatf("status counts %0d after 16 passes, expected 15", value[3:0]));

        $display("trims and REF written in power-down, read back after the wake");
        wait_state(6, 4);
        pd = 1'b1;
        edges_to_pd_a(1'b1, count);
        clocks(4);
        original = m_trim[3];
        port_write(3, 3 - original);
        check(m_ignored && m_trim[3] == original, "the model took a write in power-down with calibration running");
        port_read(ADDR_STATUS, value);
        check(value[6] == 1'b1, "write refused in power-down not flagged");
        port_write(ADDR_CONTROL, 2);
        save_registers();
        write_pattern(0);
        read_back("pattern in power-down");
        check(pd_a === 1'b1, "pd_a fell while the host wrote in power-down");
        pd = 1'b0;
        edges_to_pd_a(1'b0, count);
        clocks(2);
        read_back("pattern after the wake");
        restore_registers();
        read_back("restored after the wake");
        port_write(ADDR_CONTROL, 0);
        wait_write(8);

        $display("pd_a held in reset with pd low and the clock running");
        @(negedge clk) #20;
        pd_a_fell_in_reset = 1'b0;
        rst_n = 1'b0;
        clocks(20);
        check(!pd_a_fell_in_reset, "pd_a fell while rst_n was low with the clock running");

        $display("pd high through the release of reset");
        pd = 1'b1;
        clocks(2);
        rst_n = 1'b1;
        clocks(40);
        check(pd_a && !strobe && w == 16'h0001, "pd_a fell or calibration started with pd high after reset");
        port_write(ADDR_CONTROL, 2);
        write_pattern(0);
        port_write(ADDR_CONTROL, 0);
        read_back("pattern written in power-down after reset");
        pd = 1'b0;
        edges_to_pd_a(1'b0, count);
        check(count == 4, $sformatf("pd_a low %0d edges after pd fell, expected 4", count));
        read_back("pattern after the wake that follows reset");
        check(m_ref == pattern_value(ADDR_REF, 0) && !m_pending, "REF written after reset is not kept as set");
        port_read(ADDR_STATUS, value);
        check(value[4] == 1'b1, "REF written after reset does not show as set");

        // Unit 1 keeps its reset error moved by its trim write
        wait_state(1, 1);
        moved_stand_in = stand_in_of(160 + 16 * (pattern_value(1, 0) - 2), 4 * line_code[0]);
        check({t2[0], t1[0]} == moved_stand_in && m_ref == pattern_value(ADDR_REF, 0),
              $sformatf("stand-in %0d for unit 1 after a REF written in reset, expected %0d", {t2[0], t1[0]}, moved_stand_in));
        port_write(ADDR_CONTROL, 2);

        $display("reset during a power-down with the clock stopped");
        pd = 1'b1;
        edges_to_pd_a(1'b1, count);
        port_write(ADDR_CONTROL, 0);
        clocks(4);
        clock_mode = CLOCK_STOPPED;
        #(10 * PERIOD);
        pd_a_fell_in_reset = 1'b0;
        rst_n = 1'b0;
        #(10 * PERIOD);
        pd = 1'b0;
        #(10 * PERIOD);
        check(clk === 1'b0 && pd_a === 1'b1 && !pd_a_fell_in_reset, "pd_a fell at a reset with the clock stopped");
        clock_mode = CLOCK_RUNNING;
        clocks(10);
        check(!pd_a_fell_in_reset, "pd_a fell in reset when the clock restarted");
        release_reset();
        wait_write(1);

        count = 0;
        for (int k = 0; k < 16; k++) count += write_count[k];
        $display("%0d slot writes checked, %0d port writes taken and %0d refused", count, accepted_writes, refused_writes);

        // Finish normally even after failures, because the make target judges
        // them against the listed misses
        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish(0);
    end

    // Stop a hung run by clock count
    initial begin
        wait (clock_mode == CLOCK_RUNNING);
        repeat (WATCHDOG_CLOCKS) @(posedge clk);
        $display("  FAIL at %0t: stopped by its watchdog after %0d clocks", $realtime, WATCHDOG_CLOCKS);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $display("failures = %0d", failed + 1);
        $display("reset_unknowns = %0d", reset_unknowns);
        $fatal(1, "controller testbench stopped by its watchdog");
    end

endmodule
