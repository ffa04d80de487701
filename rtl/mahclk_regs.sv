module mahclk_regs #(
    parameter logic [3:0]  RESET_SWALLOW = 4'd8,
    parameter logic [1:0]  RESET_POST    = 2'd0,
    parameter logic [15:0] TRIM_TARGET   = 16'd596,
    parameter logic [3:0]  SEARCH_LOG2   = 4'd5,
    parameter logic [3:0]  GAIN_LOG2     = 4'd8
) (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        enable,
    output logic        restart,
    output logic        manual_band,
    output logic        manual_trim,
    output logic        tracking,
    output logic [3:0]  swallow,
    output logic [1:0]  post,
    output logic [5:0]  band_manual,
    output logic [3:0]  trim_manual,
    output logic [15:0] trim_target,
    output logic [3:0]  search_log2,
    output logic [3:0]  gain_log2,

    input  logic [5:0]  band,
    input  logic [3:0]  trim,
    input  logic        locked,
    input  logic        calibrated,
    input  logic        search_fail,
    input  logic        acquire_fail,
    input  logic        lost,
    input  logic        unlock,
    input  logic        excursion,
    input  logic [11:0] search_count,
    input  logic [11:0] gain_delta,
    input  logic [4:0]  state_code
);

  localparam logic [2:0] CTRL = 3'd0, MODE = 3'd1, BAND = 3'd2, TRIM = 3'd3, STATUS = 3'd4, COUNT = 3'd5,
                         TARGET = 3'd6;

  logic [2:0] word;
  logic       write;
  logic       lost_seen;
  logic       unlock_seen;
  logic       acquire_fail_seen;
  logic       excursion_seen;

  assign word    = paddr[4:2];
  assign write   = psel && penable && pwrite;
  assign pready  = 1'b1;
  assign pslverr = psel && penable && word == 3'd7;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      enable            <= 1'b1;
      restart           <= 1'b0;
      manual_band       <= 1'b0;
      manual_trim       <= 1'b0;
      tracking          <= 1'b1;
      swallow           <= RESET_SWALLOW;
      post              <= RESET_POST;
      band_manual       <= '0;
      trim_manual       <= '0;
      trim_target       <= TRIM_TARGET;
      search_log2       <= SEARCH_LOG2;
      gain_log2         <= GAIN_LOG2;
      lost_seen         <= 1'b0;
      unlock_seen       <= 1'b0;
      acquire_fail_seen <= 1'b0;
      excursion_seen    <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (write) begin
        case (word)
          CTRL: begin
            enable      <= pwdata[0];
            restart     <= pwdata[1];
            manual_band <= pwdata[2];
            manual_trim <= pwdata[3];
            tracking    <= pwdata[4];
          end
          MODE: begin
            swallow <= pwdata[3:0] > 4'd8 ? 4'd8 : pwdata[3:0];
            post    <= pwdata[5:4] == 2'd3 ? 2'd2 : pwdata[5:4];
            restart <= 1'b1;
          end
          BAND: band_manual <= pwdata[5:0];
          TRIM: trim_manual <= pwdata[3:0];
          TARGET: begin
            trim_target <= pwdata[15:0];
            search_log2 <= pwdata[19:16];
            gain_log2   <= pwdata[23:20];
          end
          default: ;
        endcase
      end

      // sticky bits: an event in the same cycle as the write-one wins
      if (write && word == STATUS && pwdata[3]) lost_seen <= 1'b0;
      if (write && word == STATUS && pwdata[4]) unlock_seen <= 1'b0;
      if (write && word == STATUS && pwdata[5]) acquire_fail_seen <= 1'b0;
      if (write && word == STATUS && pwdata[6]) excursion_seen <= 1'b0;
      if (lost) lost_seen <= 1'b1;
      if (unlock) unlock_seen <= 1'b1;
      if (acquire_fail) acquire_fail_seen <= 1'b1;
      if (excursion) excursion_seen <= 1'b1;
    end
  end

  always_comb begin
    prdata = '0;
    if (psel && !pwrite) begin
      case (word)
        CTRL:    prdata = {27'd0, tracking, manual_trim, manual_band, 1'b0, enable};
        MODE:    prdata = {26'd0, post, swallow};
        BAND:    prdata = {26'd0, band};
        TRIM:    prdata = {28'd0, trim};
        STATUS:  prdata = {19'd0, state_code, 1'b0, excursion_seen, acquire_fail_seen, unlock_seen, lost_seen,
                           search_fail, calibrated, locked};
        COUNT:   prdata = {4'd0, gain_delta, 4'd0, search_count};
        TARGET:  prdata = {8'd0, gain_log2, search_log2, trim_target};
        default: prdata = '0;
      endcase
    end
  end

endmodule
