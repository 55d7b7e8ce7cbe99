`timescale 1ns / 1fs

module model_cal_tb;

  localparam int CAL_LIMIT_CYCLES = 20000;
  localparam int MEASURE_EDGES = 1000;
  localparam int MEASURE_LIMIT_CYCLES = 2 * MEASURE_EDGES;

  logic clk_ref = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic en = 1'b0;
  logic [4:0] code;
  logic done, error, out, clk_div;
  real vdd33, i_fine, first_edge, last_edge;

  kostep_model model (
      .en(en),
      .code(code),
      .vdd33(vdd33),
      .i_fine(i_fine),
      .out(out),
      .clk_div(clk_div)
  );

  kostep_cal cal (
      .clk_ref(clk_ref),
      .rst_n(rst_n),
      .start(start),
      .clk_div(clk_div),
      .code(code),
      .done(done),
      .error(error)
  );

  always #5 clk_ref = ~clk_ref;

  initial begin
    if (!$value$plusargs("vdd33=%f", vdd33)) $fatal(1, "model_cal_tb: no +vdd33");
    if (!$value$plusargs("i_fine=%f", i_fine)) $fatal(1, "model_cal_tb: no +i_fine");

    // reset asserted by an edge, since an initial low value triggers no asynchronous reset
    #1 rst_n = 1'b0;

    // enable with the end of reset, then start once the reset synchronisers have let go
    repeat (4) @(posedge clk_ref);
    rst_n = 1'b1;
    en = 1'b1;
    repeat (8) @(posedge clk_ref);
    start = 1'b1;
    repeat (4) @(posedge clk_ref);
    start = 1'b0;

    for (int cycle = 0; cycle < CAL_LIMIT_CYCLES && !done && !error; cycle++) @(posedge clk_ref);
    $display("cal_done %0d", done);
    $display("cal_error %0d", error);
    $display("cal_code %0d", code);
    if (!done || error) $finish;

    // divided clock at the final code, over whole periods
    fork
      begin
        @(posedge clk_div) first_edge = $realtime;
        repeat (MEASURE_EDGES) @(posedge clk_div);
        last_edge = $realtime;
        $display("cal_fout_hz %.9e", 24.0 * MEASURE_EDGES / ((last_edge - first_edge) * 1e-9));
      end
      repeat (MEASURE_LIMIT_CYCLES) @(posedge clk_ref);
    join_any
    $finish;
  end

endmodule
