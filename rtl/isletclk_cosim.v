// isletclk logic for d_cosim

module isletclk_cosim #(
  parameter integer BAND      = 4,
  parameter integer ICP       = 7,
  parameter integer X_PRESET  = 19661,
  parameter integer NINT      = 10,
  parameter integer FRAC      = 699051,
  parameter integer FRAC_EN   = 1,
  parameter integer DITHER_EN = 1,
  parameter integer LMS_EN    = 1,
  parameter integer CAL_MODE  = 1,
  parameter integer MU_CAL    = 12,
  parameter integer MU_TRACK  = 16,
  parameter integer INVERT    = 1,
  parameter integer REPORT    = 64
) (
  input  wire [2:0]  in,
  output wire [31:0] out2,
  output wire [31:0] out1,
  output wire [31:0] out0
);

  localparam [2:0]  BAND_CODE = BAND[2:0];
  localparam [3:0]  ICP_CODE  = ICP[3:0];
  localparam [15:0] X_CODE    = X_PRESET[15:0];
  localparam [3:0]  NINT_CODE = NINT[3:0];
  localparam [19:0] FRAC_CODE = FRAC[19:0];
  localparam [4:0]  MU_BIG    = MU_CAL[4:0];
  localparam [4:0]  MU_SMALL  = MU_TRACK[4:0];

  wire fbd   = in[2];
  wire sgn   = in[1];
  wire rst_n = in[0];

  wire [3:0]         n;
  wire [63:0]        th;
  wire [5:0]         pa;
  wire [2:0]         band;
  wire [3:0]         icp;
  wire [15:0]        x;
  wire signed [13:0] ierr_code;
  wire               clip, dtc_short, settled;

  isletclk_logic #(
    .N_RESET    (NINT_CODE),
    .BAND_RESET (BAND_CODE),
    .ICP_RESET  (ICP_CODE),
    .X_RESET    (X_CODE)
  ) u_logic (
    .fbd         (fbd),
    .rst_n       (rst_n),
    .sgn         (sgn),
    .restart     (1'b0),
    .band_preset (BAND_CODE),
    .icp_preset  (ICP_CODE),
    .x_preset    (X_CODE),
    .nint        (NINT_CODE),
    .frac        (FRAC_CODE),
    .frac_en     (FRAC_EN != 0),
    .dither_en   (DITHER_EN != 0),
    .lms_en      (LMS_EN != 0),
    .cal_mode    (CAL_MODE != 0),
    .mu_cal      (MU_BIG),
    .mu_track    (MU_SMALL),
    .n           (n),
    .th          (th),
    .pa          (pa),
    .band        (band),
    .icp         (icp),
    .x           (x),
    .ierr_code   (ierr_code),
    .clip        (clip),
    .dtc_short   (dtc_short),
    .settled     (settled)
  );

  // Show the reset codes until a reset has reached the logic, since the
  // simulator starts every register at zero and n = 0 is no legal modulus
  reg live = 1'b0;

  always @(posedge fbd or negedge rst_n)
    if (!rst_n)
      live <= 1'b1;

  // Print x every REPORT edges into the simulator's log
  integer edges = 0;

  always @(posedge fbd)
    if (REPORT != 0 && live && rst_n) begin
      edges <= edges + 1;
      if (edges % REPORT == 0)
        $display("\nlogic: edge=%0d x=%0d pa=%0d d=%0d dtc_short=%0d settled=%0d",
                 edges, x, pa, $countones(th), dtc_short, settled);
    end

  // Pack |ierr| in eighths, saturated
  wire [13:0] ierr_abs = ierr_code[13] ? -ierr_code : ierr_code;
  wire [2:0]  ierr_mag = (ierr_abs[13:9] > 5'd7) ? 3'd7 : ierr_abs[11:9];

  wire [16:0] codes = live ? {n, pa, band, icp} : {NINT_CODE, 6'd32, BAND_CODE, ICP_CODE};
  wire [63:0] word  = live ? th : {32'd0, {32{1'b1}}};
  wire [14:0] debug = live ? {x[15:8], ierr_code[13], ierr_mag, clip, dtc_short, settled}
                           : {X_CODE[15:8], 7'd0};

  // Invert the codes, because each bridge drives a kit inverter before its block
  assign out2 = {(INVERT != 0) ? ~codes : codes, debug};
  assign {out1, out0} = (INVERT != 0) ? ~word : word;

endmodule
