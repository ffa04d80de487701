module mahclk_lock #(
    parameter int LOCK_CYCLES   = 64,
    parameter int INSIDE_CYCLES = 33,
    parameter int LEAN_CYCLES   = 16,
    parameter int DRIFT_CYCLES  = 32
) (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       early,
    input  logic       late,
    input  logic [3:0] fb_gray,
    output logic       locked,
    output logic       unlock,
    output logic       excursion
);

  logic              early_sync;
  logic              late_sync;
  logic [3:0]        gray_meta;
  logic [3:0]        gray_sample;
  logic [3:0]        fb_count;
  logic [3:0]        fb_last;
  logic [3:0]        fb_step;
  logic signed [4:0] difference;
  logic signed [4:0] anchor;
  logic signed [5:0] sum;
  logic signed [4:0] difference_next;
  logic signed [4:0] difference_kept;
  logic [6:0]        block;
  logic [6:0]        in_window;
  logic [6:0]        in_window_next;
  logic signed [7:0] lean;
  logic signed [7:0] lean_next;
  logic              balanced;

  localparam logic signed [7:0] LEAN_LIMIT = 8'(LEAN_CYCLES);
  logic [5:0]        outside_run;
  logic              held_once;
  logic              flagged;
  logic              slipped;

  mahclk_sync #(.WIDTH(2)) flags_sync (
      .clk  (refclk),
      .rst_n(rst_n),
      .d    ({early, late}),
      .q    ({early_sync, late_sync})
  );

  // the fb count is sampled on the falling edge of ref, half a period away from the locked edges
  always_ff @(negedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta   <= '0;
      gray_sample <= '0;
    end else begin
      gray_meta   <= fb_gray;
      gray_sample <= gray_meta;
    end
  end

  assign fb_count = gray_sample ^ (gray_sample >> 1) ^ (gray_sample >> 2) ^ (gray_sample >> 3);

  // running difference of ref and fb cycles, held within +-15
  assign fb_step = fb_count - fb_last;
  assign sum = 6'(difference) + 6'sd1 - $signed({2'b00, fb_step});
  assign difference_next = sum > 6'sd15 ? 5'sd15 : (sum < -6'sd15 ? -5'sd15 : 5'(sum));
  assign flagged = early_sync | late_sync;

  // only the first acquisition clears the difference in flagged cycles: a loop that closes more than
  // half a cycle late would otherwise hold it at -1. A relock keeps it, so a loop still slipping
  // can't relock.
  assign difference_kept = (!held_once && flagged) ? 5'sd0 : difference_next;
  assign in_window_next  = flagged ? in_window : in_window + 7'd1;
  assign lean_next       = lean + (early_sync && !late_sync ? 8'sd1 : 8'sd0)
                                - (late_sync && !early_sync ? 8'sd1 : 8'sd0);
  assign balanced        = lean_next <= LEAN_LIMIT && lean_next >= -LEAN_LIMIT;
  assign slipped         = difference_next != anchor;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      fb_last     <= '0;
      difference  <= '0;
      anchor      <= '0;
      block       <= '0;
      in_window   <= '0;
      lean        <= '0;
      outside_run <= '0;
      held_once   <= 1'b0;
      locked      <= 1'b0;
      unlock      <= 1'b0;
      excursion   <= 1'b0;
    end else begin
      fb_last   <= fb_count;
      unlock    <= 1'b0;
      excursion <= 1'b0;
      if (!run) begin
        difference  <= '0;
        anchor      <= '0;
        block       <= '0;
        in_window   <= '0;
        lean        <= '0;
        outside_run <= '0;
        held_once   <= 1'b0;
        locked      <= 1'b0;
      end else if (!locked) begin
        // lock at the end of a block in which the difference never moved, most cycles lay inside and
        // the rest fell on both sides: a frequency error walks the phase out on one side only
        difference <= difference_kept;
        if (difference_kept != difference) begin
          block     <= '0;
          in_window <= '0;
          lean      <= '0;
        end else if (block == 7'(LOCK_CYCLES - 1)) begin
          block     <= '0;
          in_window <= '0;
          lean      <= '0;
          if (in_window_next >= 7'(INSIDE_CYCLES) && balanced) begin
            locked      <= 1'b1;
            held_once   <= 1'b1;
            anchor      <= difference_kept;
            outside_run <= '0;
          end
        end else begin
          block     <= block + 7'd1;
          in_window <= in_window_next;
          lean      <= lean_next;
        end
      end else begin
        // in lock a slip or a long excursion drops lock; a short excursion is only reported
        difference  <= difference_next;
        outside_run <= flagged ? outside_run + 6'd1 : '0;
        if (slipped || (flagged && outside_run == 6'(DRIFT_CYCLES - 1))) begin
          locked      <= 1'b0;
          unlock      <= 1'b1;
          outside_run <= '0;
        end else if (flagged) begin
          excursion <= 1'b1;
        end
      end
    end
  end

endmodule
