// puck_logic: sequencer and calibration engine as one digital top

module puck_logic #(
    parameter int LOG_BLOCK = 12
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dh,
    input  logic        dl,
    output logic        ph,
    output logic        in_sel,
    output logic        sh,
    output logic        first,
    output logic [9:0]  code,
    output logic        code_valid,
    output logic        cal_done,
    output logic [15:0] eta1,
    output logic [15:0] eta3
);

  logic sh_req;

  puck_seq sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .sh_req(sh_req),
      .ph(ph),
      .in_sel(in_sel),
      .sh(sh),
      .first(first)
  );

  puck_cal #(
      .LOG_BLOCK(LOG_BLOCK)
  ) engine (
      .clk(clk),
      .rst_n(rst_n),
      .dh(dh),
      .dl(dl),
      .first(first),
      .sh(sh),
      .sh_req(sh_req),
      .code(code),
      .code_valid(code_valid),
      .cal_done(cal_done),
      .eta1(eta1),
      .eta3(eta3)
  );

endmodule
