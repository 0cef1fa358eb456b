// Register block on REF.
// Writes are checked before they take effect: an address that does not exist, a read-only
// register or a value out of range changes nothing and sets the sticky BAD_WRITE bit. A write of
// the ratio, even of the same value, asks the sequencer to restart, and NSEL takes the written
// ratio on the edge at which that restart acts, so the divider never runs at the new ratio with
// the loop still released. Status bits LOL and BAD_WRITE are cleared by writing a one to them.
module ecpll_regs (
  input  logic       ref_clk,
  input  logic       rstn,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  input  logic       lock,
  input  logic       lol,
  input  logic       ready,
  input  logic       band_fail,
  input  logic       lock_timeout,
  input  logic       trim_fail,
  input  logic [4:0] band,
  input  logic [7:0] ctr,
  input  logic [5:0] trim,

  output logic [1:0] nsel,
  output logic [4:0] icp,
  output logic       ratio_write,
  output logic       restart,
  output logic       lol_clear
);

  // register map
  localparam logic [3:0] ADDR_RATIO  = 4'h0;
  localparam logic [3:0] ADDR_ICP_N3 = 4'h1;
  localparam logic [3:0] ADDR_ICP_N4 = 4'h2;
  localparam logic [3:0] ADDR_ICP_N5 = 4'h3;
  localparam logic [3:0] ADDR_STATUS = 4'h4;
  localparam logic [3:0] ADDR_BAND   = 4'h5;
  localparam logic [3:0] ADDR_CTR    = 4'h6;
  localparam logic [3:0] ADDR_TRIM   = 4'h7;

  // reset values, kept equal to the loop model's register table
  localparam logic [1:0] NSEL_RESET   = 2'd2;
  localparam logic [4:0] ICP_RESET_N3 = 5'd12;
  localparam logic [4:0] ICP_RESET_N4 = 5'd12;
  localparam logic [4:0] ICP_RESET_N5 = 5'd12;

  localparam logic [7:0] STATUS_CLEARABLE = 8'b0100_0010;

  logic [1:0] ratio;
  logic [4:0] icp_n3, icp_n4, icp_n5;
  logic       bad_write;
  logic [7:0] status;

  // write checks
  logic write_ratio, write_icp, write_status, write_bad;

  assign write_ratio  = reg_we && reg_addr == ADDR_RATIO && reg_wdata <= 8'd2;
  assign write_icp    = reg_we && (reg_addr == ADDR_ICP_N3 || reg_addr == ADDR_ICP_N4 ||
                                   reg_addr == ADDR_ICP_N5)
                        && reg_wdata != 8'd0 && reg_wdata <= 8'd31;
  assign write_status = reg_we && reg_addr == ADDR_STATUS
                        && (reg_wdata & ~STATUS_CLEARABLE) == 8'd0;
  assign write_bad    = reg_we && !write_ratio && !write_icp && !write_status;

  // the sequencer keeps LOCK low on the edge that takes a ratio write
  assign ratio_write  = write_ratio;

  always_ff @(posedge ref_clk or negedge rstn)
    if (!rstn) begin
      ratio     <= NSEL_RESET;
      nsel      <= NSEL_RESET;
      icp_n3    <= ICP_RESET_N3;
      icp_n4    <= ICP_RESET_N4;
      icp_n5    <= ICP_RESET_N5;
      bad_write <= 1'b0;
      restart   <= 1'b0;
      lol_clear <= 1'b0;
    end else begin
      restart   <= write_ratio;
      lol_clear <= write_status && reg_wdata[1];

      if (write_ratio)
        ratio <= reg_wdata[1:0];
      if (restart)
        nsel <= ratio;

      if (write_icp)
        case (reg_addr)
          ADDR_ICP_N3: icp_n3 <= reg_wdata[4:0];
          ADDR_ICP_N4: icp_n4 <= reg_wdata[4:0];
          default:     icp_n5 <= reg_wdata[4:0];
        endcase

      if (write_bad)
        bad_write <= 1'b1;
      else if (write_status && reg_wdata[6])
        bad_write <= 1'b0;
    end

  // pump code of the ratio in use
  always_comb
    case (nsel)
      2'd0:    icp = icp_n3;
      2'd1:    icp = icp_n4;
      default: icp = icp_n5;
    endcase

  assign status = {1'b0, bad_write, trim_fail, lock_timeout, band_fail, ready, lol, lock};

  // read back
  always_comb
    case (reg_addr)
      ADDR_RATIO:  reg_rdata = {6'd0, ratio};
      ADDR_ICP_N3: reg_rdata = {3'd0, icp_n3};
      ADDR_ICP_N4: reg_rdata = {3'd0, icp_n4};
      ADDR_ICP_N5: reg_rdata = {3'd0, icp_n5};
      ADDR_STATUS: reg_rdata = status;
      ADDR_BAND:   reg_rdata = {3'd0, band};
      ADDR_CTR:    reg_rdata = ctr;
      ADDR_TRIM:   reg_rdata = {2'd0, trim};
      default:     reg_rdata = 8'd0;
    endcase

endmodule
