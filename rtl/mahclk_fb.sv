module mahclk_fb #(
    parameter int LOST_CYCLES = 16
) (
    input  logic       fbclk,
    input  logic       rst_n,
    input  logic       marker,
    input  logic       lost_ack,
    output logic [3:0] gray,
    output logic       lost
);

  logic       rst_fb_n;
  logic [3:0] count;
  logic       marker_sync;
  logic       marker_last;
  logic       ack_sync;
  logic [4:0] quiet;
  logic [4:0] quiet_next;
  logic       marker_moved;

  mahclk_reset_sync reset_sync (
      .clk       (fbclk),
      .rst_n     (rst_n),
      .rst_sync_n(rst_fb_n)
  );

  mahclk_sync #(.WIDTH(2)) inputs_sync (
      .clk  (fbclk),
      .rst_n(rst_fb_n),
      .d    ({marker, lost_ack}),
      .q    ({marker_sync, ack_sync})
  );

  // fb cycle count, gray coded for the reference domain
  always_ff @(posedge fbclk or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count + 4'd1;
      gray  <= (count + 4'd1) ^ ((count + 4'd1) >> 1);
    end
  end

  // watchdog
  assign marker_moved = marker_sync != marker_last;
  assign quiet_next   = marker_moved ? 5'd0 : (quiet == 5'(LOST_CYCLES) ? quiet : quiet + 5'd1);

  // lost clears only once the reference domain has seen it and the marker moves again, so a
  // returning reference always leaves a sticky record and a restart behind
  always_ff @(posedge fbclk or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      marker_last <= 1'b0;
      quiet       <= '0;
      lost        <= 1'b0;
    end else begin
      marker_last <= marker_sync;
      quiet       <= quiet_next;
      if (quiet_next == 5'(LOST_CYCLES)) lost <= 1'b1;
      else if (ack_sync) lost <= 1'b0;
    end
  end

endmodule
