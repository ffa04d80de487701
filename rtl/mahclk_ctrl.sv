module mahclk_ctrl #(
    parameter logic [15:0] TRIM_TARGET   = 16'd596,
    parameter logic [3:0]  RESET_SWALLOW = 4'd8,
    parameter logic [1:0]  RESET_POST    = 2'd0
) (
    input  logic        refclk,
    input  logic        fbclk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        early,
    input  logic        late,
    input  logic [11:0] cnt,

    output logic [5:0]  band,
    output logic [3:0]  trim,
    output logic [3:0]  s,
    output logic [1:0]  post,
    output logic        pump_en,
    output logic        force_en,
    output logic [1:0]  vsel,
    output logic        track_en,
    output logic        track_pre,
    output logic        cnt_en,
    output logic        cnt_clr,
    output logic        out_en,
    output logic        pd,
    output logic        ref_lost
);

  logic        rst_ref_n;
  logic [1:0]  quarter;
  logic        marker;
  logic [3:0]  fb_gray;
  logic        lost;
  logic        lost_ref;

  logic        enable;
  logic        restart;
  logic        manual_band;
  logic        manual_trim;
  logic        tracking;
  logic [5:0]  band_manual;
  logic [3:0]  trim_manual;
  logic [15:0] trim_target;
  logic [3:0]  search_log2;
  logic [3:0]  gain_log2;

  logic        lock_run;
  logic        locked;
  logic        unlock;
  logic        excursion;
  logic        calibrated;
  logic        search_fail;
  logic        acquire_fail;
  logic [11:0] search_count;
  logic [11:0] gain_delta;
  logic [4:0]  state_code;
  logic        pump_en_seq;
  logic        track_en_seq;
  logic        out_en_seq;

  mahclk_reset_sync reset_sync (
      .clk       (refclk),
      .rst_n     (rst_n),
      .rst_sync_n(rst_ref_n)
  );

  // reference marker for the watchdog, toggled every fourth falling edge of ref so that it
  // cannot alias with fb near half the reference
  always_ff @(negedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      quarter <= '0;
      marker  <= 1'b0;
    end else begin
      quarter <= quarter + 2'd1;
      if (quarter == 2'd3) marker <= ~marker;
    end
  end

  mahclk_fb fb_domain (
      .fbclk   (fbclk),
      .rst_n   (rst_n),
      .marker  (marker),
      .lost_ack(lost_ref),
      .gray    (fb_gray),
      .lost    (lost)
  );

  mahclk_sync lost_sync (
      .clk  (refclk),
      .rst_n(rst_ref_n),
      .d    (lost),
      .q    (lost_ref)
  );

  mahclk_regs #(
      .RESET_SWALLOW(RESET_SWALLOW),
      .RESET_POST   (RESET_POST),
      .TRIM_TARGET  (TRIM_TARGET)
  ) regs (
      .pclk        (refclk),
      .presetn     (rst_ref_n),
      .psel        (psel),
      .penable     (penable),
      .pwrite      (pwrite),
      .paddr       (paddr),
      .pwdata      (pwdata),
      .prdata      (prdata),
      .pready      (pready),
      .pslverr     (pslverr),
      .enable      (enable),
      .restart     (restart),
      .manual_band (manual_band),
      .manual_trim (manual_trim),
      .tracking    (tracking),
      .swallow     (s),
      .post        (post),
      .band_manual (band_manual),
      .trim_manual (trim_manual),
      .trim_target (trim_target),
      .search_log2 (search_log2),
      .gain_log2   (gain_log2),
      .band        (band),
      .trim        (trim),
      .locked      (locked & ~lost),
      .calibrated  (calibrated),
      .search_fail (search_fail),
      .acquire_fail(acquire_fail),
      .lost        (lost_ref),
      .unlock      (unlock),
      .excursion   (excursion),
      .search_count(search_count),
      .gain_delta  (gain_delta),
      .state_code  (state_code)
  );

  mahclk_seq seq (
      .refclk      (refclk),
      .rst_n       (rst_ref_n),
      .enable      (enable),
      .restart     (restart),
      .manual_band (manual_band),
      .manual_trim (manual_trim),
      .tracking    (tracking),
      .band_manual (band_manual),
      .trim_manual (trim_manual),
      .trim_target (trim_target),
      .search_log2 (search_log2),
      .gain_log2   (gain_log2),
      .lost        (lost_ref),
      .locked      (locked),
      .unlock      (unlock),
      .cnt         (cnt),
      .band        (band),
      .trim        (trim),
      .pd          (pd),
      .force_en    (force_en),
      .vsel        (vsel),
      .pump_en     (pump_en_seq),
      .track_en    (track_en_seq),
      .track_pre   (track_pre),
      .cnt_en      (cnt_en),
      .cnt_clr     (cnt_clr),
      .out_en      (out_en_seq),
      .lock_run    (lock_run),
      .calibrated  (calibrated),
      .search_fail (search_fail),
      .acquire_fail(acquire_fail),
      .search_count(search_count),
      .gain_delta  (gain_delta),
      .state_code  (state_code)
  );

  mahclk_lock lock_detect (
      .refclk   (refclk),
      .rst_n    (rst_ref_n),
      .run      (lock_run),
      .early    (early),
      .late     (late),
      .fb_gray  (fb_gray),
      .locked   (locked),
      .unlock   (unlock),
      .excursion(excursion)
  );

  // a lost reference stops the ref domain, so these drop from the fb domain without a clock
  assign pump_en  = pump_en_seq & ~lost;
  assign track_en = track_en_seq & ~lost;
  assign out_en   = out_en_seq & ~lost;
  assign ref_lost = lost;

endmodule
