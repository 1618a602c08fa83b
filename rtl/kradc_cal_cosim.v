// kradc_cal with one input and one output vector for d_cosim

module kradc_cal_cosim (
  input  wire [26:0] i,
  output wire [22:0] o
);

  wire       cal_en, force_en, cal_done;
  wire [5:0] tap_sel, force_code;
  wire [7:0] dout;

  kradc_cal core (
    .clk(i[26]),
    .rst_n(i[25]),
    .t1(i[24:19]),
    .t2(i[18:13]),
    .t3(i[12:7]),
    .t4(i[6:0]),
    .cal_en(cal_en),
    .tap_sel(tap_sel),
    .force_en(force_en),
    .force_code(force_code),
    .dout(dout),
    .cal_done(cal_done)
  );

  assign o = {cal_en, tap_sel, force_en, force_code, dout, cal_done};

endmodule
