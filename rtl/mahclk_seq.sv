module mahclk_seq #(
    parameter int BIAS_CYCLES    = 256,
    parameter int PRESET_CYCLES  = 32,
    parameter int BAND_CYCLES    = 4,
    parameter int CLEAR_CYCLES   = 2,
    parameter int READ_CYCLES    = 4,
    parameter int ACQUIRE_CYCLES = 4096,
    parameter int RELOCK_HOLD    = 4096
) (
    input  logic        refclk,
    input  logic        rst_n,

    input  logic        enable,
    input  logic        restart,
    input  logic        manual_band,
    input  logic        manual_trim,
    input  logic        tracking,
    input  logic [5:0]  band_manual,
    input  logic [3:0]  trim_manual,
    input  logic [15:0] trim_target,
    input  logic [3:0]  search_log2,
    input  logic [3:0]  gain_log2,

    input  logic        lost,
    input  logic        locked,
    input  logic        unlock,
    input  logic [11:0] cnt,

    output logic [5:0]  band,
    output logic [3:0]  trim,
    output logic        pd,
    output logic        force_en,
    output logic [1:0]  vsel,
    output logic        pump_en,
    output logic        track_en,
    output logic        track_pre,
    output logic        cnt_en,
    output logic        cnt_clr,
    output logic        out_en,
    output logic        lock_run,
    output logic        calibrated,
    output logic        search_fail,
    output logic        acquire_fail,
    output logic [11:0] search_count,
    output logic [11:0] gain_delta,
    output logic [4:0]  state_code
);

  typedef enum logic [4:0] {
    OFF      = 5'd0,
    BIAS     = 5'd1,
    PRESET   = 5'd2,
    SEARCH   = 5'd3,
    PICK     = 5'd4,
    ZERO     = 5'd5,
    END_LOW  = 5'd6,
    END_HIGH = 5'd7,
    GAIN_MID = 5'd8,
    GAIN_TAP = 5'd9,
    TRIM     = 5'd10,
    CLOSE    = 5'd11,
    ACQUIRE  = 5'd12,
    LOCKED   = 5'd13,
    FAIL     = 5'd14,
    LOST     = 5'd15,
    NO_LOCK  = 5'd16
  } state_t;

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    SETTLE = 3'd1,
    CLEAR  = 3'd2,
    RUN    = 3'd3,
    READ   = 3'd4
  } phase_t;

  localparam logic [1:0] VLO = 2'd0, VMID = 2'd1, VHI = 2'd2, VGAIN = 2'd3;

  state_t      state, state_d;
  phase_t      phase, phase_d;
  logic [7:0]  timer, timer_d;
  logic [11:0] acquire_left, acquire_left_d;
  logic        retried, retried_d;
  logic        relocked, relocked_d;
  logic [2:0]  bit_index, bit_index_d;
  logic [5:0]  code, code_d;
  logic [5:0]  band_d;
  logic [1:0]  vsel_d;
  logic [3:0]  trim_d;
  logic [11:0] count_fast, count_fast_d;
  logic [11:0] count_slow, count_slow_d;
  logic        have_fast, have_fast_d;
  logic [11:0] count_held, count_held_d;
  logic [11:0] search_count_d;
  logic [11:0] gain_delta_d;
  logic [3:0]  trim_try, trim_try_d;
  logic [3:0]  trim_best, trim_best_d;
  logic [16:0] error_best, error_best_d;
  logic        calibrated_d;
  logic        search_fail_d;

  logic [3:0]  search_shift;
  logic [3:0]  gain_shift;
  logic [7:0]  search_last;
  logic [7:0]  gain_last;
  logic [11:0] search_target;
  logic        done;
  logic [12:0] error_fast;
  logic [12:0] error_slow;
  logic [5:0]  pick;
  logic [16:0] product;
  logic [16:0] error_trim;

  // windows above 256 cycles would overflow the 12-bit counter
  assign search_shift  = search_log2 > 4'd8 ? 4'd8 : search_log2;
  assign gain_shift    = gain_log2 > 4'd8 ? 4'd8 : gain_log2;
  assign search_last   = 8'((9'd1 << search_shift) - 9'd1);
  assign gain_last     = 8'((9'd1 << gain_shift) - 9'd1);
  assign search_target = 12'(13'd8 << search_shift);
  assign done          = phase == READ && timer == 8'd0;

  assign error_fast = count_fast > search_target ? 13'(count_fast - search_target) : 13'(search_target - count_fast);
  assign error_slow = count_slow > search_target ? 13'(count_slow - search_target) : 13'(search_target - count_slow);
  assign pick       = (code != 6'd63 && error_slow < error_fast) ? code + 6'd1 : code;

  assign product    = 17'(5'd8 + 5'(trim_try)) * 17'(gain_delta);
  assign error_trim = product > 17'(trim_target) ? product - 17'(trim_target) : 17'(trim_target) - product;

  always_comb begin
    state_d        = state;
    phase_d        = phase;
    timer_d        = timer;
    acquire_left_d = acquire_left;
    retried_d      = retried;
    relocked_d     = relocked;
    bit_index_d    = bit_index;
    code_d         = code;
    band_d         = band;
    vsel_d         = vsel;
    trim_d         = trim;
    count_fast_d   = count_fast;
    count_slow_d   = count_slow;
    have_fast_d    = have_fast;
    count_held_d   = count_held;
    search_count_d = search_count;
    gain_delta_d   = gain_delta;
    trim_try_d     = trim_try;
    trim_best_d    = trim_best;
    error_best_d   = error_best;
    calibrated_d   = calibrated;
    search_fail_d  = search_fail;

    // counting window: settle, clear, count, let the ripple settle
    if (phase != IDLE) begin
      timer_d = timer - 8'd1;
      if (timer == 8'd0) begin
        case (phase)
          SETTLE: begin
            phase_d = CLEAR;
            timer_d = 8'(CLEAR_CYCLES - 1);
          end
          CLEAR: begin
            phase_d = RUN;
            timer_d = (state == GAIN_MID || state == GAIN_TAP) ? gain_last : search_last;
          end
          RUN: begin
            phase_d = READ;
            timer_d = 8'(READ_CYCLES - 1);
          end
          default: phase_d = IDLE;
        endcase
      end
    end

    case (state)
      OFF: begin
        state_d = BIAS;
        timer_d = 8'(BIAS_CYCLES - 1);
      end

      BIAS, PRESET, CLOSE: begin
        timer_d = timer - 8'd1;
        if (timer == 8'd0) begin
          if (state == BIAS) begin
            state_d = PRESET;
            timer_d = 8'(PRESET_CYCLES - 1);
          end else if (state == CLOSE) begin
            state_d        = ACQUIRE;
            acquire_left_d = 12'(ACQUIRE_CYCLES - 1);
            calibrated_d   = 1'b1;
          end else if (manual_band) begin
            band_d = band_manual;
            if (manual_trim) begin
              trim_d  = trim_manual;
              state_d = CLOSE;
              timer_d = 8'(PRESET_CYCLES - 1);
            end else begin
              state_d = GAIN_MID;
              phase_d = SETTLE;
              timer_d = 8'(BAND_CYCLES - 1);
            end
          end else begin
            state_d     = SEARCH;
            bit_index_d = 3'd5;
            code_d      = '0;
            have_fast_d = 1'b0;
            band_d      = 6'd32;
            phase_d     = SETTLE;
            timer_d     = 8'(BAND_CYCLES - 1);
          end
        end
      end

      // a count above the target keeps the bit under test, which slows the ring
      SEARCH: if (done) begin
        if (cnt > search_target) begin
          code_d       = band;
          count_fast_d = cnt;
          have_fast_d  = 1'b1;
        end else begin
          count_slow_d = cnt;
        end
        if (bit_index == 3'd0) begin
          state_d = PICK;
        end else begin
          bit_index_d = bit_index - 3'd1;
          band_d      = (cnt > search_target ? band : code) | (6'd1 << (bit_index - 3'd1));
          phase_d     = SETTLE;
          timer_d     = 8'(BAND_CYCLES - 1);
        end
      end

      // the final code and its slower neighbour were both counted during the search, except
      // code 0 when every trial was too slow
      PICK: begin
        if (!have_fast) begin
          state_d = ZERO;
          band_d  = 6'd0;
          phase_d = SETTLE;
          timer_d = 8'(BAND_CYCLES - 1);
        end else begin
          band_d         = pick;
          search_count_d = pick == code ? count_fast : count_slow;
          if (pick == 6'd0 || pick == 6'd63) begin
            state_d = END_LOW;
            vsel_d  = VLO;
            phase_d = SETTLE;
            timer_d = 8'(PRESET_CYCLES - 1);
          end else if (manual_trim) begin
            trim_d  = trim_manual;
            state_d = CLOSE;
            timer_d = 8'(PRESET_CYCLES - 1);
          end else begin
            state_d = GAIN_MID;
            phase_d = SETTLE;
            timer_d = 8'(BAND_CYCLES - 1);
          end
        end
      end

      ZERO: if (done) begin
        count_fast_d = cnt;
        have_fast_d  = 1'b1;
        state_d      = PICK;
      end

      // an end code is kept only when the target lies between its VLO and VHI counts
      END_LOW: if (done) begin
        count_held_d = cnt;
        state_d      = END_HIGH;
        vsel_d       = VHI;
        phase_d      = SETTLE;
        timer_d      = 8'(PRESET_CYCLES - 1);
      end

      END_HIGH: if (done) begin
        vsel_d = VMID;
        if (count_held > search_target || cnt < search_target) begin
          state_d       = FAIL;
          search_fail_d = 1'b1;
        end else if (manual_trim) begin
          trim_d  = trim_manual;
          state_d = CLOSE;
          timer_d = 8'(PRESET_CYCLES - 1);
        end else begin
          state_d = GAIN_MID;
          phase_d = SETTLE;
          timer_d = 8'(PRESET_CYCLES - 1);
        end
      end

      GAIN_MID: if (done) begin
        count_held_d = cnt;
        state_d      = GAIN_TAP;
        vsel_d       = VGAIN;
        phase_d      = SETTLE;
        timer_d      = 8'(PRESET_CYCLES - 1);
      end

      GAIN_TAP: if (done) begin
        gain_delta_d = cnt > count_held ? cnt - count_held : 12'd0;
        vsel_d       = VMID;
        state_d      = TRIM;
        trim_try_d   = 4'd0;
        error_best_d = '1;
      end

      // (8 + trim) times the count difference nearest the target, one code a cycle
      TRIM: begin
        trim_try_d = trim_try + 4'd1;
        if (error_trim < error_best) begin
          error_best_d = error_trim;
          trim_best_d  = trim_try;
        end
        if (trim_try == 4'd15) begin
          trim_d  = error_trim < error_best ? trim_try : trim_best;
          state_d = CLOSE;
          timer_d = 8'(PRESET_CYCLES - 1);
        end
      end

      // a loop that misses lock within the bound is calibrated once more, then left gated
      ACQUIRE: begin
        acquire_left_d = acquire_left - 12'd1;
        if (locked) begin
          state_d        = LOCKED;
          retried_d      = 1'b0;
          acquire_left_d = 12'(RELOCK_HOLD - 1);
        end else if (acquire_left == 12'd0) begin
          relocked_d = 1'b0;
          if (retried) begin
            state_d = NO_LOCK;
          end else begin
            state_d      = PRESET;
            timer_d      = 8'(PRESET_CYCLES - 1);
            calibrated_d = 1'b0;
            retried_d    = 1'b1;
          end
        end
      end

      // a loss of lock with the reference present keeps band and trim and closes the loop again,
      // unless the last such relock has not yet held for RELOCK_HOLD cycles
      LOCKED: begin
        if (acquire_left != 12'd0) acquire_left_d = acquire_left - 12'd1;
        else relocked_d = 1'b0;
        if (unlock && relocked) begin
          state_d      = PRESET;
          timer_d      = 8'(PRESET_CYCLES - 1);
          calibrated_d = 1'b0;
        end else if (unlock) begin
          state_d        = ACQUIRE;
          acquire_left_d = 12'(ACQUIRE_CYCLES - 1);
          relocked_d     = 1'b1;
        end
      end

      LOST: if (!lost) begin
        state_d = PRESET;
        timer_d = 8'(PRESET_CYCLES - 1);
      end

      default: ;
    endcase

    // overrides, strongest last; a restart before the search leaves the bias its full settling time
    if (restart && state != OFF && state != BIAS) begin
      state_d       = PRESET;
      phase_d       = IDLE;
      timer_d       = 8'(PRESET_CYCLES - 1);
      vsel_d        = VMID;
      calibrated_d  = 1'b0;
      search_fail_d = 1'b0;
      retried_d     = 1'b0;
    end
    if (lost) begin
      state_d       = LOST;
      phase_d       = IDLE;
      vsel_d        = VMID;
      calibrated_d  = 1'b0;
      search_fail_d = 1'b0;
      retried_d     = 1'b0;
    end
    if (!enable) begin
      state_d       = OFF;
      phase_d       = IDLE;
      vsel_d        = VMID;
      calibrated_d  = 1'b0;
      search_fail_d = 1'b0;
      retried_d     = 1'b0;
    end
    if (state_d == PRESET) begin
      search_fail_d = 1'b0;
      relocked_d    = 1'b0;
    end
  end

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= OFF;
      phase        <= IDLE;
      timer        <= '0;
      acquire_left <= '0;
      retried      <= 1'b0;
      relocked     <= 1'b0;
      bit_index    <= '0;
      code         <= '0;
      band         <= 6'd32;
      vsel         <= VMID;
      trim         <= 4'd8;
      count_fast   <= '0;
      count_slow   <= '0;
      have_fast    <= 1'b0;
      count_held   <= '0;
      search_count <= '0;
      gain_delta   <= '0;
      trim_try     <= '0;
      trim_best    <= '0;
      error_best   <= '0;
      calibrated   <= 1'b0;
      search_fail  <= 1'b0;
      pd           <= 1'b1;
      force_en     <= 1'b1;
      pump_en      <= 1'b0;
      track_en     <= 1'b0;
      track_pre    <= 1'b1;
      cnt_en       <= 1'b0;
      cnt_clr      <= 1'b1;
      out_en       <= 1'b0;
      lock_run     <= 1'b0;
    end else begin
      state        <= state_d;
      phase        <= phase_d;
      timer        <= timer_d;
      acquire_left <= acquire_left_d;
      retried      <= retried_d;
      relocked     <= relocked_d;
      bit_index    <= bit_index_d;
      code         <= code_d;
      band         <= band_d;
      vsel         <= vsel_d;
      trim         <= trim_d;
      count_fast   <= count_fast_d;
      count_slow   <= count_slow_d;
      have_fast    <= have_fast_d;
      count_held   <= count_held_d;
      search_count <= search_count_d;
      gain_delta   <= gain_delta_d;
      trim_try     <= trim_try_d;
      trim_best    <= trim_best_d;
      error_best   <= error_best_d;
      calibrated   <= calibrated_d;
      search_fail  <= search_fail_d;

      // analog controls, registered from the next state so that none can glitch
      pd        <= state_d == OFF;
      force_en  <= !(state_d == ACQUIRE || state_d == LOCKED || state_d == LOST);
      pump_en   <= state_d == ACQUIRE || state_d == LOCKED;
      track_pre <= !(state_d == ACQUIRE || state_d == LOCKED || state_d == LOST);
      track_en  <= state_d == LOCKED && tracking;
      out_en    <= state_d == LOCKED;
      cnt_en    <= phase_d == RUN;
      cnt_clr   <= phase_d == CLEAR || state_d == OFF;
      lock_run  <= state_d == ACQUIRE || state_d == LOCKED;
    end
  end

  assign state_code   = state;
  assign acquire_fail = state == NO_LOCK;

endmodule
