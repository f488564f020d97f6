// isletclk logic for d_cosim

module isletclk_cosim #(
  parameter integer BAND      = 4,
  parameter integer ICP0      = 7,
  parameter integer ICP1      = 7,
  parameter integer ICP2      = 7,
  parameter integer ICP3      = 7,
  parameter integer ICP4      = 7,
  parameter integer ICP5      = 7,
  parameter integer ICP6      = 7,
  parameter integer ICP7      = 7,
  parameter integer X_PRESET  = 19661,
  parameter integer NINT      = 10,
  parameter integer FRAC      = 699051,
  parameter integer FRAC_EN   = 1,
  parameter integer DITHER_EN = 1,
  parameter integer LMS_EN    = 1,
  parameter integer MU_CAL    = 12,
  parameter integer MU_TRACK  = 16,
  parameter integer INVERT    = 1,
  parameter integer REPORT    = 64
) (
  input  wire [3:0]  in,
  output wire [31:0] out2,
  output wire [31:0] out1,
  output wire [31:0] out0
);

  // Start in preset mode: enable, preset, the corrector and the chosen modulator options
  localparam [15:0] CTRL = {10'd0, 1'b1, (DITHER_EN != 0), 1'b1, (LMS_EN != 0), (FRAC_EN != 0), 1'b1};
  localparam [31:0] ICP_TABLE = {ICP7[3:0], ICP6[3:0], ICP5[3:0], ICP4[3:0],
                                 ICP3[3:0], ICP2[3:0], ICP1[3:0], ICP0[3:0]};
  localparam [2:0]  BAND_CODE = BAND[2:0];
  localparam [3:0]  ICP_CODE  = ICP_TABLE[4 * BAND_CODE +: 4];
  localparam [15:0] X_CODE    = X_PRESET[15:0];
  localparam [3:0]  NINT_CODE = NINT[3:0];
  localparam [19:0] FRAC_CODE = FRAC[19:0];
  localparam [9:0]  MU_CODE   = {MU_TRACK[4:0], MU_CAL[4:0]};

  wire refclk = in[3];
  wire fbd    = in[2];
  wire sgn    = in[1];
  wire rst_n  = in[0];

  wire [15:0] prdata;
  wire        pready, pslverr;
  wire [3:0]  n;
  wire [63:0] th;
  wire [5:0]  pa;
  wire [2:0]  band;
  wire [3:0]  icp;
  wire        pfd_en, force_out, dcc_en;
  wire        lock, lol, cal_done, dtc_short;
  wire [15:0] x;

  isletclk_digital #(
    .CTRL_RESET        (CTRL),
    .NINT_RESET        (NINT_CODE),
    .FRAC_RESET        (FRAC_CODE),
    .BAND_PRESET_RESET (BAND_CODE),
    .X_PRESET_RESET    (X_CODE),
    .ICP_RESET         (ICP_TABLE),
    .MU_RESET          (MU_CODE)
  ) u_digital (
    .refclk    (refclk),
    .rst_n     (rst_n),
    .fbd       (fbd),
    .sgn       (sgn),
    .psel      (1'b0),
    .penable   (1'b0),
    .pwrite    (1'b0),
    .paddr     (6'd0),
    .pwdata    (16'd0),
    .prdata    (prdata),
    .pready    (pready),
    .pslverr   (pslverr),
    .n         (n),
    .th        (th),
    .pa        (pa),
    .band      (band),
    .icp       (icp),
    .pfd_en    (pfd_en),
    .\force    (force_out),
    .dcc_en    (dcc_en),
    .lock      (lock),
    .lol       (lol),
    .cal_done  (cal_done),
    .dtc_short (dtc_short),
    .x         (x)
  );

  // Show the reset codes until a reset has reached the logic, since the
  // simulator starts every register at zero and n = 0 is no legal modulus
  // The derived core reset starts at 0 in this simulator, so it gives no edge,
  // and the fbd-domain registers take their reset values only at the first fbd
  // edge in reset. Switching at the reset edge showed n, band and icp at 0 for 2.6 ns,
  // which upset the pump's bias for 150 ns.
  reg live = 1'b0;

  always @(posedge fbd)
    if (!rst_n)
      live <= 1'b1;

  // Print x every REPORT edges into the simulator's log
  integer edges = 0;

  always @(posedge fbd)
    if (REPORT != 0 && live && rst_n) begin
      edges <= edges + 1;
      if (edges % REPORT == 0)
        $display("\nlogic: edge=%0d x=%0d pa=%0d d=%0d pfd_en=%0d lock=%0d dtc_short=%0d",
                 edges, x, pa, $countones(th), pfd_en, lock, dtc_short);
    end

  wire [18:0] codes = live ? {n, pa, band, icp, pfd_en, force_out}
                           : {NINT_CODE, 6'd32, BAND_CODE, ICP_CODE, 2'b00};
  wire [63:0] word  = live ? th : {32'd0, {32{1'b1}}};
  wire [12:0] debug = live ? {x[15:8], dtc_short, lock, lol, cal_done, dcc_en}
                           : {X_CODE[15:8], 5'd0};

  // Invert the codes, because each bridge drives a kit inverter before its block
  assign out2 = {(INVERT != 0) ? ~codes : codes, debug};
  assign {out1, out0} = (INVERT != 0) ? ~word : word;

endmodule
