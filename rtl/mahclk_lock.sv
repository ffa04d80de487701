module mahclk_lock #(
    parameter int LOCK_CYCLES    = 64,
    parameter int OUTSIDE_CYCLES = 4
) (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       early,
    input  logic       late,
    input  logic [3:0] fb_gray,
    output logic       locked,
    output logic       unlock
);

  logic              early_sync;
  logic              late_sync;
  logic [3:0]        gray_meta;
  logic [3:0]        gray_sample;
  logic [3:0]        fb_count;
  logic [3:0]        fb_last;
  logic [3:0]        fb_step;
  logic signed [4:0] difference;
  logic signed [5:0] sum;
  logic signed [4:0] difference_next;
  logic [6:0]        steady;
  logic [2:0]        flagged_run;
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
  assign slipped = difference_next > 5'sd1 || difference_next < -5'sd1;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      fb_last     <= '0;
      difference  <= '0;
      steady      <= '0;
      flagged_run <= '0;
      locked      <= 1'b0;
      unlock      <= 1'b0;
    end else begin
      fb_last <= fb_count;
      unlock  <= 1'b0;
      if (!run) begin
        difference  <= '0;
        steady      <= '0;
        flagged_run <= '0;
        locked      <= 1'b0;
      end else if (!locked) begin
        // before lock a late closing or a slip must not leave the difference off zero for good
        difference <= flagged ? 5'sd0 : difference_next;
        if (flagged || difference_next != 5'sd0) steady <= '0;
        else if (steady == 7'(LOCK_CYCLES - 1)) locked <= 1'b1;
        else steady <= steady + 7'd1;
      end else begin
        difference  <= difference_next;
        flagged_run <= flagged ? flagged_run + 3'd1 : 3'd0;
        // the count starts again, because the sequencer may keep run high to relock
        if (slipped || (flagged && flagged_run == 3'(OUTSIDE_CYCLES - 1))) begin
          locked      <= 1'b0;
          unlock      <= 1'b1;
          flagged_run <= '0;
          difference  <= '0;
        end
      end
    end
  end

endmodule
