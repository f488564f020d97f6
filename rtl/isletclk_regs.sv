// APB3 register file

module isletclk_regs #(
  parameter logic [15:0] CTRL_RESET        = 16'h0000,
  parameter logic [3:0]  NINT_RESET        = 4'd10,
  parameter logic [19:0] FRAC_RESET        = 20'd0,
  parameter logic [2:0]  BAND_PRESET_RESET = 3'd4,
  parameter logic [15:0] X_PRESET_RESET    = 16'd19661,
  parameter logic [31:0] ICP_RESET         = 32'h77777778,
  parameter logic [9:0]  MU_RESET          = {5'd16, 5'd12}
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic        enable,
  output logic        frac_en,
  output logic        lms_en,
  output logic        dcc_en,
  output logic        dither_en,
  output logic        preset_start,
  output logic        search_start,
  output logic [3:0]  nint,
  output logic [19:0] frac,
  output logic [2:0]  band_preset,
  output logic [15:0] x_preset,
  output logic [31:0] icp,
  output logic [4:0]  mu_cal,
  output logic [4:0]  mu_track,

  input  logic [15:0] status,
  input  logic [15:0] x
);

  // Address map, word addresses
  localparam logic [5:0] ADDR_CTRL        = 6'h00;
  localparam logic [5:0] ADDR_NINT        = 6'h01;
  localparam logic [5:0] ADDR_FRAC_LOW    = 6'h02;
  localparam logic [5:0] ADDR_FRAC_HIGH   = 6'h03;
  localparam logic [5:0] ADDR_BAND_PRESET = 6'h04;
  localparam logic [5:0] ADDR_X_PRESET    = 6'h05;
  localparam logic [5:0] ADDR_MU          = 6'h06;
  localparam logic [5:0] ADDR_STATUS      = 6'h07;
  localparam logic [5:0] ADDR_X           = 6'h08;
  localparam logic [5:0] ADDR_ICP0        = 6'h10;

  logic [4:0]  ctrl;
  logic        write, refused, ctrl_write;
  logic        icp_address;
  logic [3:0]  icp_read;
  logic [15:0] frac_low;
  logic [3:0]  frac_high;
  logic [3:0]  nint_new;
  logic [19:0] frac_new;
  logic        frac_en_new;
  logic        channel_moves;

  // Shadows, read back as written and applied together on a CTRL write
  logic [3:0]  nint_shadow;
  logic [19:0] frac_shadow;
  logic [2:0]  band_shadow;
  logic [15:0] x_shadow;
  logic [31:0] icp_shadow;

  assign {dither_en, dcc_en, lms_en, frac_en, enable} = ctrl;

  assign pready = 1'b1;

  // Check the channel that the write would leave in the shadows
  assign nint_new    = (paddr == ADDR_NINT) ? pwdata[3:0] : nint_shadow;
  assign frac_new    = (paddr == ADDR_FRAC_LOW)  ? {frac_high, pwdata}
                     : (paddr == ADDR_FRAC_HIGH) ? {pwdata[3:0], frac_low} : frac_shadow;
  assign frac_en_new = (paddr == ADDR_CTRL) ? pwdata[1] : frac_en;

  assign refused = (frac_en_new && frac_new != '0) ? (nint_new < 4'd8 || nint_new > 4'd13)
                                                   : (nint_new < 4'd8 || nint_new > 4'd14);

  assign frac_low  = frac_shadow[15:0];
  assign frac_high = frac_shadow[19:16];

  assign icp_address = (paddr[5:3] == ADDR_ICP0[5:3]);
  assign icp_read    = icp_shadow[4 * paddr[2:0] +: 4];

  assign write      = psel && penable && pwrite;
  assign pslverr    = write && refused;
  assign ctrl_write = write && !refused && paddr == ADDR_CTRL;

  // A running loop given another channel without preset searches its band again
  assign channel_moves = nint_shadow != nint
                      || (pwdata[1] ? frac_shadow : 20'd0) != (frac_en ? frac : 20'd0);

  // Write
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl         <= CTRL_RESET[4:0];
      nint         <= NINT_RESET;
      frac         <= FRAC_RESET;
      band_preset  <= BAND_PRESET_RESET;
      x_preset     <= X_PRESET_RESET;
      icp          <= ICP_RESET;
      nint_shadow  <= NINT_RESET;
      frac_shadow  <= FRAC_RESET;
      band_shadow  <= BAND_PRESET_RESET;
      x_shadow     <= X_PRESET_RESET;
      icp_shadow   <= ICP_RESET;
      {mu_track, mu_cal} <= MU_RESET;
      preset_start <= 1'b0;
      search_start <= 1'b0;
    end else begin
      // preset is a strobe and is never stored
      preset_start <= ctrl_write && pwdata[0] && pwdata[5];
      search_start <= ctrl_write && pwdata[0] && !pwdata[5] && enable && channel_moves;

      if (ctrl_write) begin
        ctrl        <= pwdata[4:0];
        nint        <= nint_shadow;
        frac        <= frac_shadow;
        band_preset <= band_shadow;
        x_preset    <= x_shadow;
        icp         <= icp_shadow;
      end

      if (write && !refused) begin
        case (paddr)
          ADDR_NINT:        nint_shadow        <= pwdata[3:0];
          ADDR_FRAC_LOW:    frac_shadow[15:0]  <= pwdata;
          ADDR_FRAC_HIGH:   frac_shadow[19:16] <= pwdata[3:0];
          ADDR_BAND_PRESET: band_shadow        <= pwdata[2:0];
          ADDR_X_PRESET:    x_shadow           <= pwdata;
          ADDR_MU:          {mu_track, mu_cal} <= pwdata[9:0];
          default:
            if (icp_address)
              icp_shadow[4 * paddr[2:0] +: 4] <= pwdata[3:0];
        endcase
      end
    end
  end

  // Read
  always_comb begin
    case (paddr)
      ADDR_CTRL:        prdata = {11'd0, ctrl};
      ADDR_NINT:        prdata = {12'd0, nint_shadow};
      ADDR_FRAC_LOW:    prdata = frac_low;
      ADDR_FRAC_HIGH:   prdata = {12'd0, frac_high};
      ADDR_BAND_PRESET: prdata = {13'd0, band_shadow};
      ADDR_X_PRESET:    prdata = x_shadow;
      ADDR_MU:          prdata = {6'd0, mu_track, mu_cal};
      ADDR_STATUS:      prdata = status;
      ADDR_X:           prdata = x;
      default:          prdata = icp_address ? {12'd0, icp_read} : 16'd0;
    endcase
  end

endmodule
