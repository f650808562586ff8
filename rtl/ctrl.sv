// ref is a keyword of SystemVerilog, so the port is the escaped identifier \ref (the name is ref in every
// netlist and in the Verilated model)
module ctrl (
    input  logic       \ref ,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       pd_up,
    input  logic [4:0] boot_band,
    input  logic [3:0] boot_p,
    input  logic       boot_s,
    input  logic       boot_resume,
    input  logic       boot_relock,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic       pslverr,
    output logic [4:0] band,
    output logic [3:0] p,
    output logic       s,
    output logic [3:0] alpha,
    output logic [1:0] boost,
    output logic       preset,
    output logic       pump_en,
    output logic       dcc_en,
    output logic       fll,
    output logic       fup,
    output logic       align,
    output logic       locked
);

    // sequence timing in reference cycles
    localparam logic [9:0] PRESET_LAST = 10'd149;
    localparam logic [9:0] ALIGN_CYCLES = 10'd2;
    localparam logic [9:0] WINDOW_OPEN = 10'd4;
    localparam logic [9:0] SEARCH_LAST = 10'd68;
    localparam logic [9:0] ACQUIRE_LAST = 10'd260;
    localparam logic [9:0] DIVIDE_LAST = 10'd6;
    localparam logic [9:0] RESUME_LAST = 10'd7;
    localparam logic [12:0] REACQUIRE_CYCLES = 13'd2048;
    localparam logic [12:0] CAL_LAST = 13'd4999;

    // counts and thresholds
    localparam logic [11:0] SEARCH_COUNT = 12'd64;
    localparam logic [12:0] ACQUIRE_COUNT = 13'd256;
    localparam logic [12:0] COARSE_COUNT = 13'd64;
    localparam logic [11:0] LOCK_COUNT = 12'd64;
    localparam logic [7:0] LOCK_BALANCE = 8'd16;
    localparam logic [7:0] LOSS_BALANCE = 8'd48;
    localparam logic [1:0] TRACK4_WINDOWS = 2'd3;
    localparam logic [1:0] LOCK_WINDOWS = 2'd3;
    localparam logic [2:0] PINNED_STEPS = 3'd4;

    // every band-scaled device has this base beside the binary segments of the band code
    localparam logic [5:0] LOAD_BASE_UNITS = 6'd4;

    // acquisition, with gains in cycles of pumping at b = 16 per unit of period error and distances in 1/4096
    // An overshoot costs twice its length in pumping, so the first pull of a large error leans to the fast end of
    // the gains measured at the corners.
    localparam logic [12:0] GAIN_NOMINAL = 13'd3333;
    localparam logic [12:0] GAIN_START = 13'd3100;
    localparam logic [12:0] GAIN_MIN = 13'd640;
    localparam logic [12:0] START_DISTANCE = 13'd410;
    localparam logic [12:0] COARSE_DISTANCE = 13'd128;
    localparam logic [12:0] DAMP_DISTANCE = 13'd64;
    localparam logic [11:0] RESOLVED_COUNTS = 12'd2;
    localparam logic [13:0] LEARN_FINE = 14'd32;
    localparam logic [13:0] LEARN_COARSE = 14'd256;
    localparam logic [9:0] PUMP_MAX = 10'd1023;

    // a period error of half the period at vc_mid puts the target at V_e = 0.2 or 0.6 V for a ring whose frequency
    // is proportional to V_e
    localparam logic [12:0] WINDOW_DISTANCE = 13'd2048;

    // register addresses
    localparam logic [3:0] ADDR_CTRL = 4'h0;
    localparam logic [3:0] ADDR_DIV = 4'h1;
    localparam logic [3:0] ADDR_BAND = 4'h2;
    localparam logic [3:0] ADDR_ALPHA = 4'h3;
    localparam logic [3:0] ADDR_STATUS = 4'h4;
    localparam logic [3:0] ADDR_STATE = 4'h5;

    typedef enum logic [3:0] {
        IDLE    = 4'd0,
        PRESET  = 4'd1,
        SEARCH  = 4'd2,
        ACQUIRE = 4'd3,
        PUMP    = 4'd4,
        HANDOFF = 4'd5,
        TRACK4  = 4'd6,
        TRACK1  = 4'd7,
        RESUME  = 4'd8,
        FAIL    = 4'd9,
        DIVIDE  = 4'd10
    } state_t;

    // reset synchronisers
    logic [1:0] reset_pipe;
    logic       reset_done;
    logic       strap_load;

    always_ff @(posedge \ref or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_done = reset_pipe[1];

    // straps are loaded on every ref edge while the reset is held, so they are sampled at its release
    always_ff @(posedge \ref or negedge rst_n)
        if (!rst_n) strap_load <= 1'b1;
        else strap_load <= ~reset_pipe[0];

    logic fb_reset_meta;
    logic fb_run;

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) begin
            fb_reset_meta <= 1'b0;
            fb_run <= 1'b0;
        end else begin
            fb_reset_meta <= 1'b1;
            fb_run <= fb_reset_meta;
        end

    // fb edge counter in its own domain
    logic [11:0] fb_binary;
    logic [11:0] fb_gray;
    logic [11:0] fb_next;

    assign fb_next = fb_binary + 12'd1;

    always_ff @(posedge fb or negedge fb_run)
        if (!fb_run) begin
            fb_binary <= '0;
            fb_gray <= '0;
        end else begin
            fb_binary <= fb_next;
            fb_gray <= fb_next ^ (fb_next >> 1);
        end

    // fb count and detector sign into ref
    // The first stages sample on the falling edge of ref, half a cycle away from the fb edge and from the
    // detector's decision, both of which sit near the rising edge once the divider is aligned. The second stages
    // take the rising edge, so the Gray decode and everything after it have a whole cycle.
    logic [11:0] gray_meta;
    logic [11:0] gray_sync;
    logic        pd_meta;
    logic        pd_sync;

    always_ff @(negedge \ref or negedge reset_done)
        if (!reset_done) begin
            gray_meta <= '0;
            pd_meta <= 1'b0;
        end else begin
            gray_meta <= fb_gray;
            pd_meta <= pd_up;
        end

    always_ff @(posedge \ref or negedge reset_done)
        if (!reset_done) begin
            gray_sync <= '0;
            pd_sync <= 1'b0;
        end else begin
            gray_sync <= gray_meta;
            pd_sync <= pd_meta;
        end

    logic [11:0] fb_count;

    for (genvar i = 0; i < 12; i++) begin : gray_decode
        assign fb_count[i] = ^gray_sync[11:i];
    end

    // registers
    logic       enable;
    logic       dcc_enable;
    logic       manual;
    logic       resume;
    logic       relock;
    logic [3:0] divide_p;
    logic       divide_s;
    logic [4:0] band_code;
    logic [3:0] alpha_trim;
    logic       lost;
    logic       cal_fail;
    logic       bad_write;

    state_t     state;
    logic [9:0] cycle;

    // APB
    logic       setup_phase;
    logic       write_access;
    logic       access_error;
    logic       write_done;
    logic       address_error;
    logic       divide_error;
    logic [7:0] read_data;
    logic [4:0] divide_n;

    // pwdata[7:5] is reserved in every register
    logic unused_write_bits;

    assign unused_write_bits = ^pwdata[7:5];
    assign setup_phase = psel & ~penable;
    assign write_access = psel & penable & pwrite;
    assign divide_n = {pwdata[3:0], 1'b0} + {4'd0, pwdata[4]};
    assign divide_error = (paddr == ADDR_DIV) && (pwdata[3:0] < 4'd4 || pwdata[3:0] > 4'd8 || divide_n > 5'd16);
    assign address_error = paddr > ADDR_STATE || (pwrite && paddr == ADDR_STATE);
    assign write_done = write_access & ~access_error;

    always_comb
        case (paddr)
            ADDR_CTRL:   read_data = {3'd0, relock, resume, manual, dcc_enable, enable};
            ADDR_DIV:    read_data = {3'd0, divide_s, divide_p};
            ADDR_BAND:   read_data = {3'd0, band_code};
            ADDR_ALPHA:  read_data = {4'd0, alpha_trim};
            ADDR_STATUS: read_data = {3'd0, bad_write, state == SEARCH, cal_fail, lost, locked};
            ADDR_STATE:  read_data = {4'd0, state == DIVIDE ? ACQUIRE : state};
            default:     read_data = 8'd0;
        endcase

    // the response is registered in the setup phase, so it is valid through the access phase
    always_ff @(posedge \ref or negedge reset_done)
        if (!reset_done) begin
            prdata <= 8'd0;
            access_error <= 1'b0;
        end else begin
            prdata <= (setup_phase && !pwrite) ? read_data : 8'd0;
            access_error <= setup_phase & (address_error | (pwrite & divide_error));
        end

    assign pslverr = access_error;
    assign pready = 1'b1;

    logic write_ctrl;
    logic write_divide;
    logic write_band;
    logic write_alpha;
    logic write_status;
    logic enable_next;
    logic resume_next;
    logic relock_next;
    logic restart;

    assign write_ctrl = write_done && paddr == ADDR_CTRL;
    assign write_divide = write_done && paddr == ADDR_DIV;
    assign write_band = write_done && paddr == ADDR_BAND;
    assign write_alpha = write_done && paddr == ADDR_ALPHA;
    assign write_status = write_done && paddr == ADDR_STATUS;

    // a write that changes the loop while it runs restarts the sequence in the same cycle
    assign enable_next = write_ctrl ? pwdata[0] : enable;
    assign resume_next = write_ctrl ? pwdata[3] : resume;
    assign relock_next = write_ctrl ? pwdata[4] : relock;
    assign restart = enable && enable_next
                     && (write_divide || write_band || resume_next != resume || relock_next != relock);

    // sequencer
    logic [4:0]  search_band;
    logic [4:0]  search_bit;
    logic [11:0] window_start;
    logic [5:0]  window_cycle;
    logic [7:0]  balance;
    logic [1:0]  good_windows;
    logic [1:0]  track_windows;
    logic [12:0] attempt_cycles;
    logic        fresh;

    // search counts
    logic [11:0] kept_count;
    logic [11:0] refused_count;
    logic        kept_valid;
    logic        refused_valid;

    // acquisition steps
    typedef enum logic [2:0] {
        DISTANCE,
        ORIGIN,
        GAIN,
        PRODUCT,
        LENGTH
    } divide_phase_t;

    divide_phase_t divide_phase;
    logic        long_window;
    logic        step_up;
    logic [12:0] distance;
    logic [12:0] last_distance;
    logic        last_up;
    logic        last_long;
    logic [14:0] origin;
    logic        origin_long;
    logic [13:0] travel;
    logic        history;
    logic        resolved;
    logic        from_mid;
    logic        gain_known;
    logic        one_count;
    logic        final_step;
    logic [2:0]  stalls;
    logic [1:0]  damping;
    logic [12:0] gain;
    logic [13:0] pump_whole;
    logic [9:0]  pump_cycles;

    // divider, two quotient bits a cycle
    logic [13:0] divisor;
    logic [13:0] remainder;
    logic [13:0] dividend_low;
    logic [11:0] quotient;
    logic        quotient_full;
    logic [14:0] trial_high;
    logic        fits_high;
    logic [13:0] remainder_middle;
    logic [14:0] trial_low;
    logic        fits_low;
    logic [13:0] remainder_next;
    logic [12:0] divided;

    state_t      state_d;
    logic [9:0]  cycle_d;
    logic [4:0]  search_band_d;
    logic [4:0]  search_bit_d;
    logic        locked_d;
    logic        lose;
    logic        fail;
    logic        start_attempt;
    logic        active;

    logic [11:0] count;
    logic [11:0] window_count;
    logic        window_close;
    logic [12:0] error;
    logic        too_slow;
    logic [11:0] error_size;
    logic [7:0]  balance_d;
    logic [7:0]  balance_size;
    logic        step_end;
    logic        last_step;
    logic        search_done;
    logic        acquire_end;
    logic        window_end;

    assign count = fb_count - window_start;
    assign error = {1'b0, window_count} - (long_window ? ACQUIRE_COUNT : COARSE_COUNT);
    assign too_slow = error[12];
    assign error_size = too_slow ? 12'd0 - error[11:0] : error[11:0];

    assign balance_d = pd_sync ? balance + 8'd1 : balance - 8'd1;
    assign balance_size = balance_d[7] ? 8'd0 - balance_d : balance_d;

    // search and acquisition windows are decided a cycle after they close, from a registered count, so that the
    // Gray decode and the step arithmetic fall in different cycles
    assign window_close = (state == SEARCH && cycle == SEARCH_LAST)
                          || (state == ACQUIRE && cycle == (long_window ? ACQUIRE_LAST : SEARCH_LAST));
    assign step_end = state == SEARCH && cycle == SEARCH_LAST + 10'd1;
    assign last_step = search_bit[0];
    assign acquire_end = state == ACQUIRE && cycle == (long_window ? ACQUIRE_LAST : SEARCH_LAST) + 10'd1;
    assign window_end = (state == TRACK4 || state == TRACK1) && window_cycle == 6'd63;
    assign active = state != IDLE && state != FAIL;

    // band search
    // A band's frequency grows less than in proportion to its LOAD_BASE_UNITS + band load units, because the ring's
    // fixed capacitance does not scale with the band, so one count bounds every band left on the far side of the
    // trial, and the search stops once they all fall on one side of the target.
    logic [4:0]  trial_band;
    logic        trial_kept;
    logic [4:0]  lowest_band;
    logic [4:0]  highest_band;
    logic [5:0]  lowest_units;
    logic [5:0]  highest_units;
    logic [5:0]  trial_units;
    logic [17:0] lowest_scaled;
    logic [17:0] highest_scaled;
    logic [17:0] trial_refused_scaled;
    logic [17:0] trial_kept_scaled;
    logic        all_faster;
    logic        none_faster;
    logic        search_stop;
    logic        search_bounded;
    logic [4:0]  search_result;
    logic [11:0] result_count;
    logic        result_counted;
    logic [11:0] below_count;
    logic [11:0] above_count;
    logic        below_counted;
    logic        above_counted;

    assign trial_band = search_band | search_bit;
    assign trial_kept = window_count <= SEARCH_COUNT;
    assign lowest_band = search_band;
    assign highest_band = trial_band | (search_bit - 5'd1);
    assign lowest_units = LOAD_BASE_UNITS + {1'b0, lowest_band};
    assign highest_units = LOAD_BASE_UNITS + {1'b0, highest_band};
    assign trial_units = LOAD_BASE_UNITS + {1'b0, trial_band};
    assign lowest_scaled = {6'd0, window_count - 12'd1} * {12'd0, lowest_units};
    assign highest_scaled = {6'd0, window_count + 12'd1} * {12'd0, highest_units};
    assign trial_refused_scaled = ({6'd0, SEARCH_COUNT} + 18'd1) * {12'd0, trial_units};
    assign trial_kept_scaled = {6'd0, SEARCH_COUNT} * {12'd0, trial_units};
    assign all_faster = !trial_kept && lowest_scaled >= trial_refused_scaled;
    assign none_faster = trial_kept && highest_scaled < trial_kept_scaled;
    assign search_bounded = all_faster || (none_faster && !last_step);
    assign search_stop = last_step || search_bounded;

    // the last kept trial is the result and the last refused one the band above it, and acquisition starts from
    // whichever of the two counted nearer the target
    assign below_count = trial_kept ? window_count : kept_count;
    assign below_counted = trial_kept || kept_valid;
    assign above_count = trial_kept ? refused_count : window_count;
    assign above_counted = !trial_kept || refused_valid;

    always_comb begin
        search_result = trial_kept ? trial_band : search_band;
        result_count = below_count;
        result_counted = below_counted;
        if (all_faster) begin
            search_result = lowest_band;
            result_counted = 1'b0;
        end else if (search_bounded) begin
            search_result = highest_band;
            result_counted = 1'b0;
        end else if (below_counted && above_counted && above_count - SEARCH_COUNT < SEARCH_COUNT - below_count) begin
            search_result = search_result + 5'd1;
            result_count = above_count;
        end
    end

    // divider
    assign trial_high = {remainder, dividend_low[13]};
    assign fits_high = trial_high >= {1'b0, divisor};
    assign remainder_middle = fits_high ? trial_high[13:0] - divisor : trial_high[13:0];
    assign trial_low = {remainder_middle, dividend_low[12]};
    assign fits_low = trial_low >= {1'b0, divisor};
    assign remainder_next = fits_low ? trial_low[13:0] - divisor : trial_low[13:0];
    assign divided = quotient_full ? 13'h1fff : {quotient, fits_high};

    // step arithmetic
    // The distance is |error| / count, the period error whatever the window length. The gain is learnt from the
    // pumping since a reference window and the distance that it moved.
    logic [11:0] entry_count;
    logic [11:0] entry_error;
    logic        entry_up;
    logic        overshoot;
    logic [14:0] offset;
    logic [15:0] moved;
    logic [13:0] moved_size;
    logic [12:0] travel_size;
    logic [13:0] travel_next;
    logic        learn;
    logic [12:0] gain_learned;
    logic [13:0] pump_full;
    logic [9:0]  pump_length;
    logic [12:0] step_gain;
    logic [1:0]  damping_next;
    logic        stalled;
    logic        outside_window;
    logic        length_step;

    assign entry_count = state == SEARCH ? result_count : window_count;
    assign entry_error = state != SEARCH ? error_size
                       : result_count < SEARCH_COUNT ? SEARCH_COUNT - result_count : result_count - SEARCH_COUNT;
    assign entry_up = state == SEARCH ? result_count < SEARCH_COUNT : too_slow;

    assign overshoot = history && last_up != step_up;
    assign offset = step_up ? {2'd0, distance} : 15'd0 - {2'd0, distance};
    assign moved = {origin[14], origin} - {offset[14], offset};
    assign moved_size = moved[15] ? 14'(16'd0 - moved) : moved[13:0];
    assign travel_size = travel[13] ? 13'(14'd0 - travel) : travel[12:0];
    assign learn = history && travel != 14'd0 && moved[15] == travel[13]
                   && moved_size >= (origin_long ? LEARN_FINE : LEARN_COARSE);
    assign gain_learned = divided < GAIN_MIN ? GAIN_MIN : divided;

    assign length_step = state == DIVIDE && divide_phase == LENGTH;
    // A count error of one cannot show whether a small step moved the ring, so only larger errors count as stalls.
    assign stalled = history && resolved && !overshoot && distance >= last_distance;
    // A small fine step that overshoots halves the next ones, so that the count settles on zero even where the
    // steps straddle the zero window.
    assign damping_next = (overshoot && last_long && last_distance <= DAMP_DISTANCE && damping != 2'd3)
                          ? damping + 2'd1 : damping;
    assign outside_window = state == DIVIDE && divide_phase == ORIGIN && from_mid && distance > WINDOW_DISTANCE;
    assign step_gain = !history && distance >= START_DISTANCE ? GAIN_START : gain;
    assign pump_full = pump_whole >> damping_next;
    assign travel_next = step_up ? travel + {4'd0, pump_length} : travel - {4'd0, pump_length};
    assign pump_length = pump_full > {4'd0, PUMP_MAX} ? PUMP_MAX : pump_full == 14'd0 ? 10'd1 : pump_full[9:0];

    always_comb begin
        state_d = state;
        cycle_d = cycle + 10'd1;
        search_band_d = search_band;
        search_bit_d = search_bit;
        locked_d = locked;
        lose = 1'b0;
        fail = 1'b0;
        start_attempt = 1'b0;
        search_done = 1'b0;

        if (!enable_next) begin
            state_d = IDLE;
            locked_d = 1'b0;
        end else if (restart || state == IDLE) begin
            // a relock enters at the hand-off from the present vctl and band
            if (state == IDLE && relock_next) state_d = HANDOFF;
            else if (state == IDLE && resume_next) state_d = RESUME;
            else state_d = PRESET;
            cycle_d = '0;
            locked_d = 1'b0;
            start_attempt = 1'b1;
        end else if (active && !locked && (attempt_cycles == CAL_LAST
                     || (length_step && stalled && stalls == PINNED_STEPS - 3'd1) || outside_window)) begin
            state_d = FAIL;
            fail = 1'b1;
        end else if (active && !locked && !fresh && attempt_cycles >= REACQUIRE_CYCLES) begin
            state_d = PRESET;
            cycle_d = '0;
        end else begin
            case (state)
                PRESET:
                    if (cycle == PRESET_LAST) begin
                        if (manual) state_d = ACQUIRE;
                        else state_d = SEARCH;
                        cycle_d = '0;
                        search_band_d = '0;
                        search_bit_d = 5'b10000;
                    end
                SEARCH:
                    if (step_end) begin
                        if (trial_kept) search_band_d = trial_band;
                        search_bit_d = search_bit >> 1;
                        cycle_d = '0;
                        if (search_stop) begin
                            search_done = 1'b1;
                            if (!result_counted || result_count == SEARCH_COUNT) state_d = ACQUIRE;
                            else state_d = DIVIDE;
                        end
                    end
                ACQUIRE:
                    if (acquire_end) begin
                        if (error == 13'd0 && long_window) state_d = HANDOFF;
                        else if (error != 13'd0) state_d = DIVIDE;
                        cycle_d = '0;
                    end
                DIVIDE:
                    if (length_step) begin
                        state_d = PUMP;
                        cycle_d = '0;
                    end else if (cycle == DIVIDE_LAST || divide_phase == ORIGIN) begin
                        cycle_d = '0;
                    end
                PUMP:
                    if (cycle == pump_cycles - 10'd1) begin
                        if (final_step) state_d = HANDOFF;
                        else state_d = ACQUIRE;
                        cycle_d = '0;
                    end
                HANDOFF:
                    if (cycle == WINDOW_OPEN) begin
                        state_d = TRACK4;
                        cycle_d = '0;
                    end
                TRACK4:
                    if (window_end) begin
                        if (count != LOCK_COUNT) begin
                            state_d = ACQUIRE;
                            cycle_d = '0;
                        end else if (track_windows == TRACK4_WINDOWS - 2'd1
                                     || (track_windows != 2'd0 && balance_size <= LOCK_BALANCE)) begin
                            state_d = TRACK1;
                        end
                    end
                TRACK1:
                    if (window_end) begin
                        if (locked) begin
                            if (count != LOCK_COUNT || balance_size >= LOSS_BALANCE) begin
                                state_d = ACQUIRE;
                                cycle_d = '0;
                                locked_d = 1'b0;
                                lose = 1'b1;
                            end
                        end else if (count != LOCK_COUNT) begin
                            state_d = ACQUIRE;
                            cycle_d = '0;
                        end else if (balance_size <= LOCK_BALANCE && good_windows == LOCK_WINDOWS - 2'd1) begin
                            locked_d = 1'b1;
                        end
                    end
                RESUME:
                    if (cycle == RESUME_LAST) begin
                        state_d = TRACK1;
                        cycle_d = '0;
                    end
                default: ;
            endcase
        end

        if (state_d == IDLE || state_d == FAIL || state_d == TRACK1 || state_d == TRACK4) cycle_d = '0;
    end

    always_ff @(posedge \ref or negedge reset_done)
        if (!reset_done) begin
            state <= IDLE;
            cycle <= '0;
            search_band <= '0;
            search_bit <= '0;
            kept_count <= '0;
            refused_count <= '0;
            kept_valid <= 1'b0;
            refused_valid <= 1'b0;
            window_start <= '0;
            window_count <= '0;
            window_cycle <= '0;
            balance <= '0;
            good_windows <= '0;
            track_windows <= '0;
            long_window <= 1'b0;
            divide_phase <= DISTANCE;
            step_up <= 1'b0;
            distance <= '0;
            last_distance <= '0;
            last_up <= 1'b0;
            last_long <= 1'b0;
            origin <= '0;
            origin_long <= 1'b0;
            travel <= '0;
            history <= 1'b0;
            resolved <= 1'b0;
            from_mid <= 1'b0;
            gain_known <= 1'b0;
            one_count <= 1'b0;
            final_step <= 1'b0;
            stalls <= '0;
            damping <= '0;
            gain <= GAIN_NOMINAL;
            pump_whole <= '0;
            pump_cycles <= '0;
            divisor <= '0;
            remainder <= '0;
            dividend_low <= '0;
            quotient <= '0;
            quotient_full <= 1'b0;
            attempt_cycles <= '0;
            fresh <= 1'b0;
            locked <= 1'b0;
            lost <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            state <= state_d;
            cycle <= cycle_d;
            search_band <= search_band_d;
            search_bit <= search_bit_d;
            locked <= locked_d;

            // count windows
            if ((state == SEARCH || state == ACQUIRE) && cycle == WINDOW_OPEN)
                window_start <= fb_count;
            if (window_close)
                window_count <= count;

            // search counts
            if (state_d == SEARCH && state != SEARCH) begin
                kept_valid <= 1'b0;
                refused_valid <= 1'b0;
            end else if (step_end) begin
                if (trial_kept) begin
                    kept_count <= window_count;
                    kept_valid <= 1'b1;
                end else begin
                    refused_count <= window_count;
                    refused_valid <= 1'b1;
                end
            end

            // window length
            if ((state_d == ACQUIRE && state == PRESET) || (state_d == DIVIDE && state == SEARCH))
                long_window <= 1'b0;
            else if (state_d == ACQUIRE && state == SEARCH)
                long_window <= !search_bounded;
            else if (state_d == ACQUIRE && state == PUMP)
                long_window <= distance < COARSE_DISTANCE;
            else if (state_d == ACQUIRE && (state != ACQUIRE || acquire_end))
                long_window <= 1'b1;

            if ((state == HANDOFF && state_d == TRACK4) || (state == RESUME && state_d == TRACK1)) begin
                window_start <= fb_count;
                window_cycle <= '0;
                balance <= '0;
                good_windows <= '0;
                track_windows <= '0;
            end else if (state == TRACK4 || state == TRACK1) begin
                window_cycle <= window_cycle + 6'd1;
                balance <= balance_d;
                if (window_end) begin
                    window_start <= fb_count;
                    balance <= '0;
                    track_windows <= track_windows + 2'd1;
                    if (state == TRACK1 && count == LOCK_COUNT && balance_size <= LOCK_BALANCE)
                        good_windows <= good_windows + 2'd1;
                    else
                        good_windows <= '0;
                end
            end

            // fresh acquisition
            if ((state_d == ACQUIRE || state_d == DIVIDE) && state != ACQUIRE && state != DIVIDE && state != PUMP) begin
                history <= 1'b0;
                gain_known <= 1'b0;
                stalls <= '0;
                damping <= '0;
                gain <= GAIN_NOMINAL;
            end

            // acquisition step
            if (state_d == DIVIDE && state != DIVIDE) begin
                step_up <= entry_up;
                resolved <= entry_error >= RESOLVED_COUNTS;
                one_count <= state == ACQUIRE && long_window && entry_error == 12'd1;
                divide_phase <= DISTANCE;
                divisor <= {2'd0, entry_count};
                remainder <= {3'd0, entry_error[11:1]};
                dividend_low <= {entry_error[0], 13'd0};
                quotient <= '0;
                quotient_full <= {1'b0, entry_error[11:1]} >= entry_count;
            end else if (state == DIVIDE && (divide_phase == DISTANCE || divide_phase == GAIN)) begin
                remainder <= remainder_next;
                dividend_low <= dividend_low << 2;
                quotient <= {quotient[9:0], fits_high, fits_low};
                if (cycle == DIVIDE_LAST) begin
                    if (divide_phase == DISTANCE) begin
                        distance <= divided;
                        divide_phase <= ORIGIN;
                    end else begin
                        gain <= gain_learned;
                        divide_phase <= PRODUCT;
                    end
                end
            end else if (state == DIVIDE && divide_phase == ORIGIN) begin
                // each gain is learnt from the pumping since the last one, so a first pull that ran into a rail
                // does not bias the later steps
                if (!history || learn || (!origin_long && long_window)) begin
                    origin <= offset;
                    origin_long <= long_window;
                    travel <= '0;
                end
                if (learn) begin
                    gain_known <= 1'b1;
                    divide_phase <= GAIN;
                    divisor <= moved_size;
                    remainder <= {2'd0, travel_size[12:1]};
                    dividend_low <= {travel_size[0], 13'd0};
                    quotient <= '0;
                    quotient_full <= {2'd0, travel_size[12:1]} >= moved_size;
                end else begin
                    divide_phase <= PRODUCT;
                end
            end else if (state == DIVIDE && divide_phase == PRODUCT) begin
                pump_whole <= 14'(({13'd0, distance} * {13'd0, step_gain}) >> 12);
                divide_phase <= LENGTH;
            end

            // a fine count of one at a learnt gain is corrected by a last step, and the hand-off follows it
            if (length_step) begin
                final_step <= one_count && gain_known && damping_next == 2'd0;
                pump_cycles <= pump_length;
                travel <= travel_next;
                damping <= damping_next;
                last_distance <= distance;
                last_up <= step_up;
                last_long <= long_window;
                history <= 1'b1;
                stalls <= stalled ? stalls + 3'd1 : 3'd0;
            end

            // attempt timer, started at each start and at each loss of lock
            if (start_attempt || lose) attempt_cycles <= '0;
            else if (active && !locked && attempt_cycles != 13'h1fff) attempt_cycles <= attempt_cycles + 13'd1;

            if (state_d == PRESET) from_mid <= 1'b1;
            else if (state_d == PUMP || pump_en) from_mid <= 1'b0;

            if (state_d == PRESET) fresh <= 1'b1;
            else if (lose || state_d == RESUME || (state == IDLE && state_d == HANDOFF)) fresh <= 1'b0;

            if (lose) lost <= 1'b1;
            else if (write_status && pwdata[1]) lost <= 1'b0;

            if (fail) cal_fail <= 1'b1;
            else if (start_attempt) cal_fail <= 1'b0;
        end

    // register writes
    always_ff @(posedge \ref or negedge reset_done)
        if (!reset_done) begin
            enable <= 1'b1;
            dcc_enable <= 1'b1;
            manual <= 1'b0;
            alpha_trim <= 4'd8;
            bad_write <= 1'b0;
        end else begin
            if (write_ctrl) begin
                enable <= pwdata[0];
                dcc_enable <= pwdata[1];
                manual <= pwdata[2];
            end
            if (write_alpha) alpha_trim <= pwdata[3:0];
            if (write_access && access_error) bad_write <= 1'b1;
            else if (write_status && pwdata[4]) bad_write <= 1'b0;
        end

    logic [4:0] band_drive;

    always_ff @(posedge \ref )
        if (strap_load) begin
            resume <= boot_resume;
            relock <= boot_relock;
            divide_p <= boot_p;
            divide_s <= boot_s;
            band_code <= boot_band;
            band_drive <= boot_band;
        end else begin
            if (write_ctrl) begin
                resume <= pwdata[3];
                relock <= pwdata[4];
            end
            if (write_divide) begin
                divide_p <= pwdata[3:0];
                divide_s <= pwdata[4];
            end
            if (write_band) band_code <= pwdata[4:0];
            else if (search_done) band_code <= search_result;

            if (state_d == SEARCH) band_drive <= search_band_d | search_bit_d;
            else if (write_band) band_drive <= pwdata[4:0];
            else if (search_done) band_drive <= search_result;
            else band_drive <= band_code;
        end

    // outputs
    always_ff @(posedge \ref or negedge reset_done)
        if (!reset_done) begin
            preset <= 1'b0;
            align <= 1'b0;
            fll <= 1'b0;
            fup <= 1'b0;
            pump_en <= 1'b0;
            boost <= 2'b00;
            dcc_en <= 1'b0;
        end else begin
            preset <= state_d == PRESET || state_d == SEARCH || state_d == FAIL;
            align <= (state_d == SEARCH || state_d == ACQUIRE || state_d == HANDOFF) && cycle_d < ALIGN_CYCLES;
            fll <= state_d == PUMP;
            fup <= state_d == PUMP && step_up;
            pump_en <= state_d == TRACK4 || state_d == TRACK1 || state_d == RESUME
                       || (state_d == HANDOFF && cycle_d == WINDOW_OPEN);
            boost <= (state_d == ACQUIRE || state_d == DIVIDE || state_d == PUMP) ? 2'b10
                   : (state_d == HANDOFF || state_d == TRACK4) ? 2'b01 : 2'b00;
            dcc_en <= dcc_enable;
        end

    // rst_n selects the reset values directly as well, because a simulator that starts with rst_n already low
    // sees no edge on it and leaves the flops at their initial values until the first ref edge
    logic hold_straps;

    assign hold_straps = strap_load | ~rst_n;
    assign alpha = hold_straps ? 4'd8 : alpha_trim;
    assign band = hold_straps ? boot_band : band_drive;
    assign p = hold_straps ? boot_p : divide_p;
    assign s = hold_straps ? boot_s : divide_s;

endmodule
