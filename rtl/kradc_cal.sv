// kradc calibration and correction

module kradc_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] t1,
  input  logic [5:0] t2,
  input  logic [5:0] t3,
  input  logic [6:0] t4,
  output logic       cal_en,
  output logic [5:0] tap_sel,
  output logic       force_en,
  output logic [5:0] force_code,
  output logic [7:0] dout,
  output logic       cal_done
);

  localparam int THRESHOLDS = 6;
  localparam int SLOT = 9;                      // one spare, four at code j-1, four at code j
  localparam int CAL_SAMPLES = THRESHOLDS * SLOT;
  localparam int IDEAL_STEP = 256;              // 64 back-end LSBs in quarter units

  logic [6:0] count;
  logic [2:0] k1_held, k2_held;
  logic [6:0] t4_held;
  logic [5:0] t1_held, t2_held, t3_held;
  logic signed [11:0] step [THRESHOLDS];
  logic signed [11:0] accum;

  function automatic logic [2:0] ones6(input logic [5:0] code);
    ones6 = 3'(code[0]) + 3'(code[1]) + 3'(code[2]) + 3'(code[3]) + 3'(code[4]) + 3'(code[5]);
  endfunction

  function automatic logic [2:0] ones7(input logic [6:0] code);
    ones7 = ones6(code[5:0]) + 3'(code[6]);
  endfunction

  function automatic logic [5:0] thermometer(input logic [2:0] k);
    thermometer = 6'((7'b1 << k) - 7'b1);
  endfunction

  // sample schedule
  function automatic logic [2:0] slot_of(input logic [6:0] sample);
    slot_of = 3'(sample / SLOT);
  endfunction

  function automatic logic [3:0] place_of(input logic [6:0] sample);
    place_of = 4'(sample % SLOT);
  endfunction

  // cycle count from reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count <= '0;
    else if (count != '1) count <= count + 7'd1;

  // force code for the sample taken in the coming p1
  logic [6:0] next_sample;
  assign next_sample = (count == '1) ? count : count + 7'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      force_en <= 1'b1;
      force_code <= '0;
    end else if (next_sample < 7'(CAL_SAMPLES)) begin
      force_en <= 1'b1;
      force_code <= thermometer(slot_of(next_sample) + ((place_of(next_sample) > 4'd4) ? 3'd1 : 3'd0));
    end else if (next_sample == 7'(CAL_SAMPLES)) begin
      force_en <= 1'b1;
      force_code <= thermometer(3'd3);
    end else begin
      force_en <= 1'b0;
      force_code <= '0;
    end

  // tap select one sample ahead, changed at the fall of clk so that the p2 latch takes it cleanly
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      cal_en <= 1'b1;
      tap_sel <= 6'b000001;
    end else if (next_sample < 7'(CAL_SAMPLES)) begin
      cal_en <= 1'b1;
      tap_sel <= 6'b000001 << slot_of(next_sample);
    end else begin
      cal_en <= 1'b0;
      tap_sel <= '0;
    end

  // code capture in the half period in which each code is held
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      t2_held <= '0;
      t4_held <= '0;
    end else begin
      t2_held <= t2;
      t4_held <= t4;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      t1_held <= '0;
      t3_held <= '0;
      k1_held <= '0;
      k2_held <= '0;
    end else begin
      t1_held <= t1;
      t3_held <= t3;
      k1_held <= ones6(t1_held);
      k2_held <= ones6(t2_held);
    end

  // back-end sum of the sample taken two cycles back
  logic [6:0] back_end;
  assign back_end = 7'({k2_held, 4'b0}) + 7'({ones6(t3_held), 2'b0}) + 7'(ones7(t4_held));

  logic [6:0] measured;
  assign measured = count - 7'd2;

  // step measurement
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      accum <= '0;
      cal_done <= 1'b0;
      for (int j = 0; j < THRESHOLDS; j++) step[j] <= 12'(IDEAL_STEP);
    end else if (!cal_done && count >= 7'd2 && measured < 7'(CAL_SAMPLES)) begin
      if (place_of(measured) == 4'd0) accum <= '0;
      else if (place_of(measured) <= 4'd4) accum <= accum + 12'(back_end);
      else if (place_of(measured) < 4'(SLOT - 1)) accum <= accum - 12'(back_end);
      else begin
        step[slot_of(measured)] <= accum - 12'(back_end);
        accum <= '0;
        if (slot_of(measured) == 3'(THRESHOLDS - 1)) cal_done <= 1'b1;
      end
    end

  // corrected code, anchored at the centre code so that stage-1 gain error leaves no offset
  logic signed [14:0] partial [7];
  always_comb begin
    partial[3] = '0;
    partial[4] = 15'(step[3]);
    partial[5] = 15'(step[3]) + 15'(step[4]);
    partial[6] = 15'(step[3]) + 15'(step[4]) + 15'(step[5]);
    partial[2] = -15'(step[2]);
    partial[1] = -15'(step[2]) - 15'(step[1]);
    partial[0] = -15'(step[2]) - 15'(step[1]) - 15'(step[0]);
  end

  logic signed [14:0] corrected;
  assign corrected = 15'sd768 + partial[k1_held] + 15'(signed'({1'b0, back_end, 2'b0}));

  logic signed [14:0] rounded;
  assign rounded = (corrected + 15'sd4) >>> 3;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) dout <= '0;
    else if (rounded < 0) dout <= '0;
    else if (rounded > 15'sd255) dout <= 8'd255;
    else dout <= 8'(rounded);

endmodule
