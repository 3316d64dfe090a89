// lamcaldac controller

module lamcaldac_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    input  logic        pd,
    input  logic        cal_en,
    input  logic        cmp,
    input  logic [4:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,
    output logic [15:0] d,
    output logic [15:0] w,
    output logic [15:0] t1,
    output logic [15:0] t2,
    output logic [3:0]  b,
    output logic [5:0]  fine,
    output logic        sar_rst,
    output logic        strobe,
    output logic        pd_a,
    output logic        pass_done
);

    // Errors, residue and REF are held in quarter fine units
    localparam int BALANCE      = 40;
    localparam int REF_RESET    = 4 * BALANCE;
    localparam int ERROR_RESET  = 4 * BALANCE;
    localparam int SPARE_OFFSET = 4 * 2;
    localparam int TRIM_STEP    = 16;
    localparam int RESIDUE_MAX  = 64;
    localparam int REF_MAX      = 255;

    // Slot timing in clocks
    localparam int FIRST_TRIAL  = 4;
    localparam int FIRST_STROBE = 6;
    localparam int LAST_STROBE  = 16;
    localparam int LAST_PHASE   = 17;
    // The fine DAC's bias settles within 1.3 us of pd_a falling, so calibration
    // waits 32 clocks
    localparam logic [5:0] START_COUNT = 6'd31;

    // Register map
    localparam logic [4:0] ADDR_REF     = 5'd16;
    localparam logic [4:0] ADDR_CONTROL = 5'd17;
    localparam logic [4:0] ADDR_STATUS  = 5'd18;

    typedef logic signed [11:0] value_t;

    // Reset synchroniser
    logic rst_meta, rst_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_sync, rst_meta} <= 2'b00;
        else        {rst_sync, rst_meta} <= {rst_meta, 1'b1};

    // Power-down synchroniser and pd_a
    // Reset fills the chain as if pd were high, so pd_a is asserted from the
    // moment rst_n falls, with or without a clock, and falls through the whole
    // chain after release exactly as after a wake.
    logic pd_meta, pd_sync, pd_aborted;

    always_ff @(posedge clk or negedge rst_sync)
        if (!rst_sync) {pd_a, pd_aborted, pd_sync, pd_meta} <= 4'b1111;
        else           {pd_a, pd_aborted, pd_sync, pd_meta} <= {pd_aborted, pd_sync, pd_meta, pd};

    // Calibration enable synchroniser
    logic cal_meta, cal_sync;

    always_ff @(posedge clk or negedge rst_sync)
        if (!rst_sync) {cal_sync, cal_meta} <= 2'b00;
        else           {cal_sync, cal_meta} <= {cal_meta, cal_en};

    // Clock gates
    // The engine and the code path stop while pd_a is high. The stored trims,
    // errors and REF also run while a port write is presented, so the host
    // can restore them in power-down. Each enable is latched while clk is
    // low, so a gated clock never glitches.
    logic engine_enable, store_enable;
    logic engine_clk, store_clk;

    always_latch
        if (!clk) begin
            engine_enable <= !pd_a;
            store_enable  <= !pd_a || we;
        end

    assign engine_clk = clk & engine_enable;
    assign store_clk  = clk & store_enable;

    // Control register
    logic servo_hold, cal_hold;

    // Calibration state
    logic             running;
    logic [3:0]       slot;
    logic [4:0]       phase;
    logic [5:0]       delay;
    logic [5:0]       sar_code;
    logic [7:0]       residue;

    // Stored state, writable from the port
    logic [15:1][1:0] trim;
    logic [15:1][9:0] unit_error;
    logic [9:0]       spare_error;
    logic [1:0]       spare_trim;
    logic [7:0]       reference;
    logic             ref_pending;

    logic             running_next;
    logic [3:0]       slot_next;
    logic [4:0]       phase_next;
    logic [5:0]       delay_next;
    logic [15:1][1:0] trim_next;
    logic [15:1][9:0] unit_error_next;
    logic [9:0]       spare_error_next;
    logic [1:0]       spare_trim_next;
    logic [7:0]       residue_next;
    logic [7:0]       reference_next;
    logic             ref_pending_next;
    logic             slot_written;
    logic             done_next;

    // Round x / 16 to the nearest step, halves towards zero
    function automatic value_t round_steps(input value_t x);
        value_t magnitude;
        magnitude = (x < 0) ? -x : x;
        magnitude = (magnitude + 7) >>> 4;
        return (x < 0) ? -magnitude : magnitude;
    endfunction

    function automatic value_t clamp(input value_t x, input value_t low, input value_t high);
        return (x < low) ? low : (x > high) ? high : x;
    endfunction

    // Spare trim that copies a unit's recorded error
    function automatic logic [1:0] stand_in(input logic [9:0] unit_eps, input logic [9:0] spare_eps);
        value_t steps;
        steps = round_steps(value_t'($signed(unit_eps)) - value_t'($signed(spare_eps)));
        steps = clamp(steps, -2, 1);
        return 2'(steps + 2);
    endfunction

    // REF fall in quarters, (sum - 22.5) / 7.5 rounded and limited to one fine
    // unit, with no move while the sum is within 2 of 22.5
    function automatic value_t servo_step(input logic [5:0] sum);
        if      (sum >= 30) return 4;
        else if (sum >= 28) return 3;
        else if (sum >= 26) return 2;
        else if (sum >= 25) return 1;
        else if (sum >= 21) return 0;
        else if (sum >= 20) return -1;
        else if (sum >= 18) return -2;
        else if (sum >= 16) return -3;
        else                return -4;
    endfunction

    // Port writes
    // Trims and REF take a write only while calibration is stopped, which is
    // also when the engine writes nothing, so the two never meet.
    logic       port_write, cal_stopped, write_taken, write_refused;
    logic [3:0] selected_cell;
    logic [1:0] new_trim;
    value_t     moved_error;

    assign port_write    = we && rst_sync;
    assign cal_stopped   = cal_hold || !cal_sync;
    assign write_taken   = port_write && addr <= ADDR_REF && cal_stopped;
    assign write_refused = port_write && addr <= ADDR_REF && !cal_stopped;
    assign selected_cell = addr[3:0];
    assign new_trim      = wdata[1:0];

    // Slot decision
    logic       abort;
    value_t     measured, error, total, steps, carried, new_reference;
    logic [1:0] present_trim, chosen_trim;
    logic [5:0] trim_sum;

    always_comb begin
        running_next     = running;
        slot_next        = slot;
        phase_next       = phase;
        delay_next       = delay;
        trim_next        = trim;
        unit_error_next  = unit_error;
        spare_error_next = spare_error;
        spare_trim_next  = spare_trim;
        residue_next     = residue;
        reference_next   = reference;
        ref_pending_next = ref_pending;
        slot_written     = 1'b0;
        done_next        = 1'b0;

        abort         = pd_sync || cal_stopped;
        measured      = value_t'({sar_code, 2'b00});
        present_trim  = (slot == 0) ? 2'd2 : trim[slot];
        error         = measured - value_t'(reference);
        total         = error + value_t'($signed(residue));
        steps         = clamp(round_steps(-total), -value_t'(present_trim), 3 - value_t'(present_trim));
        chosen_trim   = 2'(value_t'(present_trim) + steps);
        carried       = clamp(total + TRIM_STEP * steps, -RESIDUE_MAX, RESIDUE_MAX);
        new_reference = 0;
        trim_sum      = 0;
        moved_error   = 0;

        // Start delay after reset or wake
        if (pd_sync || pd_a)
            delay_next = 0;
        else if (delay != START_COUNT)
            delay_next = delay + 1;

        if (abort) begin
            // The withdrawn unit returns, nothing is written, and the slot
            // runs again from its start when calibration resumes
            running_next = 1'b0;
            phase_next   = 0;
        end else if (!running) begin
            if (delay == START_COUNT && !pd_a) begin
                running_next    = 1'b1;
                phase_next      = 0;
                spare_trim_next = (slot == 0) ? 2'd2 : stand_in(unit_error[slot], spare_error);
            end
        end else begin
            phase_next = phase + 1;

            // Write the slot two clocks after its last strobe, then swap
            if (phase == LAST_PHASE) begin
                slot_written = 1'b1;
                if (slot == 0) begin
                    // The first spare measurement after reset sets REF, and
                    // units not yet measured are taken to sit at it
                    if (ref_pending) begin
                        new_reference    = clamp(measured - SPARE_OFFSET, 0, REF_MAX);
                        reference_next   = 8'(new_reference);
                        ref_pending_next = 1'b0;
                        for (int k = 1; k <= 15; k++)
                            unit_error_next[k] = 10'(new_reference);
                    end
                    spare_error_next = 10'(measured);
                    residue_next     = 0;
                end else begin
                    trim_next[slot]       = chosen_trim;
                    unit_error_next[slot] = 10'(measured + TRIM_STEP * steps);
                    residue_next          = 8'(carried);
                    if (slot == 15) begin
                        for (int k = 1; k <= 15; k++)
                            trim_sum = trim_sum + 6'(trim_next[k]);
                        if (!servo_hold) begin
                            new_reference  = clamp(value_t'(reference) - servo_step(trim_sum), 0, REF_MAX);
                            reference_next = 8'(new_reference);
                        end
                        done_next = 1'b1;
                    end
                end

                phase_next = 0;
                slot_next  = slot + 1;
                spare_trim_next = (slot_next == 0) ? 2'd2 : stand_in(unit_error_next[slot_next], spare_error_next);
            end
        end

        // A trim write moves the unit's stored error with it, so the error
        // stays that of the cell at its present trim
        if (write_taken) begin
            if (addr == 0) begin
                spare_trim_next = new_trim;
            end else if (addr < ADDR_REF) begin
                moved_error = value_t'($signed(unit_error[selected_cell])) + TRIM_STEP * (value_t'(new_trim) - value_t'(trim[selected_cell]));
                trim_next[selected_cell]       = new_trim;
                unit_error_next[selected_cell] = 10'(moved_error);
            end else begin
                reference_next   = wdata;
                ref_pending_next = 1'b0;
            end
        end
    end

    // Cell controls and SAR outputs for the state being entered
    logic [15:0] therm;
    logic        swapped;
    logic        integrate_next, strobe_next;

    logic [15:1] unit_t1, unit_t2;

    assign therm[0] = 1'b0;

    for (genvar k = 1; k <= 15; k++) begin : g_unit
        assign therm[k]   = (code[7:4] >= 4'(k));
        assign unit_t1[k] = trim_next[k][0];
        assign unit_t2[k] = trim_next[k][1];
    end

    always_comb begin
        swapped        = running_next && slot_next != 0;
        integrate_next = running_next && phase_next > FIRST_TRIAL && phase_next < LAST_STROBE && phase_next % 2 == 1;
        strobe_next    = running_next && phase_next >= FIRST_STROBE && phase_next <= LAST_STROBE && phase_next % 2 == 0;
    end

    // Stored state
    always_ff @(posedge store_clk or negedge rst_sync)
        if (!rst_sync) begin
            trim        <= {15{2'd2}};
            unit_error  <= {15{10'(ERROR_RESET)}};
            spare_error <= 10'(ERROR_RESET);
            spare_trim  <= 2'd2;
            reference   <= 8'(REF_RESET);
            ref_pending <= 1'b1;
        end else begin
            trim        <= trim_next;
            unit_error  <= unit_error_next;
            spare_error <= spare_error_next;
            spare_trim  <= spare_trim_next;
            reference   <= reference_next;
            ref_pending <= ref_pending_next;
        end

    // A SAR bit takes two clocks. The cal node is reset from a falling edge to
    // the next rising edge, integrates for one whole clock and is strobed at
    // the rising edge after that, and cmp is read at the next falling edge, so
    // the strobe stays clear of the steer cells, which switch at falling edges.
    // Only one input of each gate below changes at any edge, which keeps
    // sar_rst and strobe free of glitches.
    logic sar_hold, sar_integrate, strobe_rise, strobe_fall;

    assign strobe  = strobe_rise & ~strobe_fall;
    assign sar_rst = sar_hold | (strobe_fall & ~sar_integrate);

    // Engine and code path
    always_ff @(posedge engine_clk or negedge rst_sync)
        if (!rst_sync) begin
            running <= 1'b0;
            slot    <= 0;
            phase   <= 0;
            delay   <= 0;
            residue <= 0;

            d             <= 0;
            w             <= 16'h0001;
            t1            <= 0;
            t2            <= 16'hffff;
            b             <= 0;
            sar_hold      <= 1'b1;
            sar_integrate <= 1'b0;
            strobe_rise   <= 1'b0;
            pass_done     <= 1'b0;
        end else begin
            running <= running_next;
            slot    <= slot_next;
            phase   <= phase_next;
            delay   <= delay_next;
            residue <= residue_next;

            // Rotate the spare into the withdrawn unit's place
            d[15:1] <= therm[15:1];
            d[0]    <= swapped ? therm[slot_next] : 1'b0;
            w       <= swapped ? 16'(1) << slot_next : 16'h0001;
            b       <= code[3:0];

            // Trims are written at the swap edge, so units show them at once
            t1[15:1] <= unit_t1;
            t2[15:1] <= unit_t2;
            t1[0] <= swapped ? spare_trim_next[0] : 1'b0;
            t2[0] <= swapped ? spare_trim_next[1] : 1'b1;

            sar_hold      <= !(integrate_next || strobe_next);
            sar_integrate <= integrate_next;
            strobe_rise   <= strobe_next;
            pass_done     <= done_next;
        end

    // Comparator decision and next trial at the falling edge
    logic [2:0] bit_index;
    logic [5:0] trial, decided;

    always_comb begin
        bit_index = 3'((phase - 5'(FIRST_STROBE)) >> 1);
        trial     = 6'b100000 >> bit_index;
        decided   = cmp ? fine : fine & ~trial;
    end

    // Idle the fine DAC at the balance code, where it cancels the cell in the
    // cal path, so that the held reset switch carries almost no current into
    // vref_sar between conversions
    localparam logic [5:0] FINE_IDLE = 6'(BALANCE);

    always_ff @(negedge engine_clk or negedge rst_sync)
        if (!rst_sync) begin
            strobe_fall <= 1'b0;
            sar_code    <= 0;
            fine        <= FINE_IDLE;
        end else begin
            strobe_fall <= strobe_rise;
            if (!running) begin
                fine <= FINE_IDLE;
            end else if (phase == FIRST_TRIAL) begin
                fine <= 6'b100000;
            end else if (strobe_rise) begin
                sar_code <= decided;
                fine     <= (phase == LAST_STROBE) ? FINE_IDLE : decided | (trial >> 1);
            end
        end

    // Register port and status on the free clock
    logic [3:0] passes;
    logic       rail_seen, rail_last, write_ignored;
    logic       sar_at_rail;
    logic [7:0] status;

    assign sar_at_rail = sar_code == 6'd0 || sar_code == 6'd63;
    assign status      = {1'b0, write_ignored, rail_last, !ref_pending, passes};

    always_ff @(posedge clk or negedge rst_sync)
        if (!rst_sync) begin
            servo_hold    <= 1'b0;
            cal_hold      <= 1'b0;
            passes        <= 0;
            rail_seen     <= 1'b0;
            rail_last     <= 1'b0;
            write_ignored <= 1'b0;
            rdata         <= 0;
        end else begin
            if (port_write && addr == ADDR_CONTROL)
                {cal_hold, servo_hold} <= wdata[1:0];

            // Passes completed and SAR range, counted at the slot writes
            if (slot_written) begin
                if (done_next) begin
                    rail_last <= rail_seen || sar_at_rail;
                    rail_seen <= 1'b0;
                    if (passes != 4'hf) passes <= passes + 1;
                end else begin
                    rail_seen <= rail_seen || sar_at_rail;
                end
            end

            // A refused write stays flagged until status is read
            if (write_refused)
                write_ignored <= 1'b1;
            else if (!we && addr == ADDR_STATUS)
                write_ignored <= 1'b0;

            // rdata is registered, one clock after addr
            case (addr)
                ADDR_REF:     rdata <= reference;
                ADDR_CONTROL: rdata <= {6'b0, cal_hold, servo_hold};
                ADDR_STATUS:  rdata <= status;
                default:      rdata <= (addr == 0) ? {6'b0, spare_trim} : (addr < ADDR_REF) ? {6'b0, trim[selected_cell]} : 8'b0;
            endcase
        end

endmodule
