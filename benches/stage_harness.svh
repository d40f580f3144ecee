// Stage model and its logic, driven by the bench's phases
// The logic takes the phases and the held power-down from the model's clock drivers, as in the stage.

  localparam real VREF = 1.0;

  logic phi1 = 0, phi1e = 0, phi2 = 0, rst_n = 0, pd = 0;
  real vin = 0.0;
  real vres;
  logic qhi, qhib, qlo, qlob, dhi, dlo;
  logic cclk, d1, d0, selp, selpb, selz, selzb, seln, selnb;
  logic pdh, p1e, p2;

  mdac_stage #(
    .GAIN(STAGE_GAIN), .DAC_GAIN(STAGE_DAC_GAIN), .OFFSET(STAGE_OFFSET), .TAU_NS(STAGE_TAU_NS),
    .THRESHOLD_HI(STAGE_THRESHOLD_HI), .THRESHOLD_LO(STAGE_THRESHOLD_LO), .SWING(STAGE_SWING), .VREF(VREF)
  ) stage (
    .vin(vin), .phi1(phi1), .phi1e(phi1e), .phi2(phi2), .rst_n(rst_n), .pd(pd), .cclk(cclk),
    .selp(selp), .selz(selz), .seln(seln),
    .qhi(qhi), .qhib(qhib), .qlo(qlo), .qlob(qlob), .dhi(dhi), .dlo(dlo),
    .pdh(pdh), .p1e(p1e), .p2(p2), .vres(vres)
  );

  mdac_logic logic_block (
    .qhi(qhi), .qhib(qhib), .qlo(qlo), .qlob(qlob), .dhi(dhi), .dlo(dlo),
    .phi1e(p1e), .phi2(p2), .rst_n(rst_n), .pd(pdh),
    .cclk(cclk), .d1(d1), .d0(d0), .selp(selp), .selpb(selpb), .selz(selz), .selzb(selzb),
    .seln(seln), .selnb(selnb)
  );

  // phases at 10 MS/s: phi1 0 to 46 ns, phi1e 0 to 45 ns, phi2 50 to 96 ns
  always begin
    phi1 = 1; phi1e = 1;
    #45 phi1e = 0;
    #1 phi1 = 0;
    #4 phi2 = 1;
    #46 phi2 = 0;
    #4;
  end
