// lamcaldac controller

module lamcaldac_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    input  logic        pd,
    input  logic        cal_en,
    input  logic        cmp,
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
    localparam int SPARE_OFFSET = 4 * 2;
    localparam int TRIM_STEP    = 16;
    localparam int RESIDUE_MAX  = 64;
    localparam int REF_MAX      = 255;

    // Slot timing in clocks
    localparam int LAST_PHASE   = 23;
    localparam int DECIDE_PHASE = 22;
    localparam int FIRST_BIT    = 4;
    localparam int LAST_STROBE  = 21;
    localparam logic [5:0] START_COUNT = 6'd63;

    typedef logic signed [11:0] value_t;

    // Reset synchroniser
    logic rst_meta, rst_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_sync, rst_meta} <= 2'b00;
        else        {rst_sync, rst_meta} <= {rst_meta, 1'b1};

    // Power-down synchroniser and pd_a
    logic pd_meta, pd_sync, pd_aborted;

    always_ff @(posedge clk or negedge rst_sync)
        if (!rst_sync) {pd_a, pd_aborted, pd_sync, pd_meta} <= 4'b0000;
        else           {pd_a, pd_aborted, pd_sync, pd_meta} <= {pd_aborted, pd_sync, pd_meta, pd};

    // Calibration state
    logic             running;
    logic [3:0]       slot;
    logic [4:0]       phase;
    logic [5:0]       delay;
    logic [5:0]       sar_code;
    logic [15:1][1:0] trim;
    logic [15:1][9:0] unit_error;
    logic [9:0]       spare_error;
    logic [1:0]       spare_trim;
    logic [7:0]       residue;
    logic [7:0]       reference;
    logic             ref_pending;

    logic             running_next;
    logic [3:0]       slot_next;
    logic [4:0]       phase_next;
    logic [5:0]       delay_next;
    logic [5:0]       sar_next;
    logic [15:1][1:0] trim_next;
    logic [15:1][9:0] unit_error_next;
    logic [9:0]       spare_error_next;
    logic [1:0]       spare_trim_next;
    logic [7:0]       residue_next;
    logic [7:0]       reference_next;
    logic             ref_pending_next;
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

    // Slot decision
    value_t     measured, error, total, steps, carried, new_reference;
    logic [1:0] present_trim, chosen_trim;
    logic [5:0] trim_sum;

    always_comb begin
        running_next     = running;
        slot_next        = slot;
        phase_next       = phase;
        delay_next       = delay;
        sar_next         = sar_code;
        trim_next        = trim;
        unit_error_next  = unit_error;
        spare_error_next = spare_error;
        spare_trim_next  = spare_trim;
        residue_next     = residue;
        reference_next   = reference;
        ref_pending_next = ref_pending;
        done_next        = 1'b0;

        measured      = value_t'({sar_code, 2'b00});
        present_trim  = (slot == 0) ? 2'd2 : trim[slot];
        error         = measured - value_t'(reference);
        total         = error + value_t'($signed(residue));
        steps         = clamp(round_steps(-total), -value_t'(present_trim), 3 - value_t'(present_trim));
        chosen_trim   = 2'(value_t'(present_trim) + steps);
        carried       = clamp(total + TRIM_STEP * steps, -RESIDUE_MAX, RESIDUE_MAX);
        new_reference = 0;
        trim_sum      = 0;

        // Start delay after reset or wake
        if (pd_sync || pd_a)
            delay_next = 0;
        else if (delay != START_COUNT)
            delay_next = delay + 1;

        if (pd_sync || !cal_en) begin
            // Abort: the withdrawn unit returns and nothing is written
            running_next = 1'b0;
            slot_next    = 0;
            phase_next   = 0;
            sar_next     = 0;
        end else if (!running) begin
            if (delay == START_COUNT && !pd_a) begin
                running_next = 1'b1;
                slot_next    = 0;
                phase_next   = 0;
                sar_next     = 0;
            end
        end else begin
            phase_next = phase + 1;

            // Sample the comparator as the strobe ends
            if (phase >= FIRST_BIT + 2 && phase <= LAST_STROBE && (phase - FIRST_BIT - 2) % 3 == 0)
                sar_next[5 - (phase - FIRST_BIT - 2) / 3] = cmp;

            // Write the slot two clocks after its last strobe
            if (phase == DECIDE_PHASE) begin
                if (slot == 0) begin
                    // Only the first spare measurement after reset sets REF
                    if (ref_pending) begin
                        new_reference    = clamp(measured - SPARE_OFFSET, 0, REF_MAX);
                        reference_next   = 8'(new_reference);
                        ref_pending_next = 1'b0;
                    end
                    spare_error_next = 10'(measured - value_t'(reference_next));
                    residue_next     = 0;
                end else begin
                    trim_next[slot]       = chosen_trim;
                    unit_error_next[slot] = 10'(error + TRIM_STEP * steps);
                    residue_next          = 8'(carried);
                    if (slot == 15) begin
                        for (int k = 1; k <= 15; k++)
                            trim_sum = trim_sum + 6'(trim_next[k]);
                        new_reference  = clamp(value_t'(reference) - servo_step(trim_sum), 0, REF_MAX);
                        reference_next = 8'(new_reference);
                        done_next      = 1'b1;
                    end
                end
            end

            // Swap to the next slot
            if (phase == LAST_PHASE) begin
                phase_next = 0;
                slot_next  = slot + 1;
                sar_next   = 0;
                spare_trim_next = (slot_next == 0) ? 2'd2 : stand_in(unit_error[slot_next], spare_error);
            end
        end
    end

    // Cell controls and SAR outputs for the state being entered
    logic [15:0] therm;
    logic        swapped;
    logic [4:0]  bit_phase;
    logic [2:0]  bit_index;
    logic [1:0]  bit_step;
    logic        in_bits;

    logic [15:1] unit_t1, unit_t2;

    assign therm[0] = 1'b0;

    for (genvar k = 1; k <= 15; k++) begin : g_unit
        assign therm[k]   = (code[7:4] >= 4'(k));
        assign unit_t1[k] = trim[k][0];
        assign unit_t2[k] = trim[k][1];
    end

    always_comb begin
        swapped   = running_next && slot_next != 0;
        in_bits   = running_next && phase_next >= FIRST_BIT && phase_next <= LAST_STROBE;
        bit_phase = phase_next - 5'(FIRST_BIT);
        bit_index = 3'(bit_phase / 3);
        bit_step  = 2'(bit_phase % 3);
    end

    always_ff @(posedge clk or negedge rst_sync)
        if (!rst_sync) begin
            running     <= 1'b0;
            slot        <= 0;
            phase       <= 0;
            delay       <= 0;
            sar_code    <= 0;
            trim        <= {15{2'd2}};
            unit_error  <= 0;
            spare_error <= 0;
            spare_trim  <= 2'd2;
            residue     <= 0;
            reference   <= 8'(REF_RESET);
            ref_pending <= 1'b1;

            d         <= 0;
            w         <= 16'h0001;
            t1        <= 0;
            t2        <= 16'hffff;
            b         <= 0;
            fine      <= 0;
            sar_rst   <= 1'b1;
            strobe    <= 1'b0;
            pass_done <= 1'b0;
        end else begin
            running     <= running_next;
            slot        <= slot_next;
            phase       <= phase_next;
            delay       <= delay_next;
            sar_code    <= sar_next;
            trim        <= trim_next;
            unit_error  <= unit_error_next;
            spare_error <= spare_error_next;
            spare_trim  <= spare_trim_next;
            residue     <= residue_next;
            reference   <= reference_next;
            ref_pending <= ref_pending_next;

            // Rotate the spare into the withdrawn unit's place
            d[15:1] <= therm[15:1];
            d[0]    <= swapped ? therm[slot_next] : 1'b0;
            w       <= swapped ? 16'(1) << slot_next : 16'h0001;
            b       <= code[3:0];

            // Units show a written trim one clock later, which is the swap edge
            t1[15:1] <= unit_t1;
            t2[15:1] <= unit_t2;
            t1[0] <= swapped ? spare_trim_next[0] : 1'b0;
            t2[0] <= swapped ? spare_trim_next[1] : 1'b1;

            fine      <= in_bits ? (sar_next | (6'b100000 >> bit_index)) : 6'd0;
            sar_rst   <= !(in_bits && bit_step != 0);
            strobe    <= in_bits && bit_step == 2;
            pass_done <= done_next;
        end

endmodule
