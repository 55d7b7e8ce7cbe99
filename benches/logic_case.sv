`timescale 1ns / 1fs

module logic_case #(
    parameter NAME = "tt",
    parameter PARAMS = "model/params/tt.txt",
    parameter real EN_NS = 100.0,
    parameter real START_NS = 2000.0,
    parameter real I_FINE = 10e-6,
    parameter real VDD33 = 3.3,
    parameter real CLOCK_PHASE_NS = 0.0,
    parameter bit EXPECT_ERROR = 0,
    parameter int EVENT = 0
) (
    output int failures,
    output bit finished
);

  localparam int NONE = 0;
  localparam int RESET_IN_WINDOW = 1;
  localparam int CLOCK_STOPS = 2;
  localparam int START_AGAIN = 3;
  localparam int CLOCK_BURST = 4;

  localparam real CYCLE_NS = 10.0;
  localparam real WINDOW_S = 160 * 10e-9;
  localparam real TARGET = 400.0;
  // the count is the number of divided edges within the window, so it lies
  // within one of the ideal count
  localparam real TOLERANCE = 1.0;

  logic clk_ref = 1'b0;
  logic rst_n;
  logic start;
  logic en;
  real vdd33 = VDD33;
  real i_fine = I_FINE;
  logic ring_out;
  logic clk_div;
  logic [4:0] code;
  logic done;
  logic error;

  kostep_model #(.PARAMS(PARAMS)) model (
      .en(en),
      .code(code),
      .vdd33(vdd33),
      .i_fine(i_fine),
      .out(ring_out),
      .clk_div(clk_div)
  );

  kostep_cal dut (
      .clk_ref(clk_ref),
      .rst_n(rst_n),
      .start(start),
      .clk_div(clk_div),
      .code(code),
      .done(done),
      .error(error)
  );

  initial begin
    #(CLOCK_PHASE_NS);
    forever #(CYCLE_NS / 2) clk_ref = ~clk_ref;
  end

  task automatic fail(input string message);
    failures++;
    $display("case %s: FAIL at %0.1f ns: %s", NAME, $realtime, message);
  endtask

  // expectation from the model's frequency table
  function automatic real expected_count(input int at_code);
    return model.frequency_hz(at_code[4:0], VDD33, I_FINE) / 24.0 * WINDOW_S;
  endfunction

  function automatic logic [31:0] acceptable_codes();
    logic [31:0] prefixes;
    logic [31:0] next_prefixes;
    logic [31:0] finals;
    real count;
    real found_distance;
    real next_distance;
    prefixes = 32'b1;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      next_prefixes = '0;
      for (int prefix = 0; prefix < 32; prefix++) begin
        if (prefixes[prefix]) begin
          count = expected_count(prefix | 1 << bit_index);
          if (count - TOLERANCE <= TARGET) next_prefixes[prefix|1<<bit_index] = 1'b1;
          if (count + TOLERANCE > TARGET + 1) next_prefixes[prefix] = 1'b1;
        end
      end
      prefixes = next_prefixes;
    end
    finals = '0;
    for (int found = 0; found < 32; found++) begin
      if (prefixes[found]) begin
        if (found == 31) begin
          finals[31] = 1'b1;
        end else begin
          found_distance = expected_count(found) - TARGET;
          next_distance = expected_count(found + 1) - TARGET;
          if (found_distance < 0) found_distance = -found_distance;
          if (next_distance < 0) next_distance = -next_distance;
          if (found_distance <= next_distance + 2 * TOLERANCE) finals[found] = 1'b1;
          if (next_distance < found_distance + 2 * TOLERANCE) finals[found+1] = 1'b1;
        end
      end
    end
    return finals;
  endfunction

  function automatic string code_list(input logic [31:0] codes);
    string list;
    list = "";
    for (int index = 0; index < 32; index++)
      if (codes[index]) list = {list, list.len() ? "," : "", $sformatf("%0d", index)};
    return list;
  endfunction

  // timing rules watched inside the FSM
  realtime code_changed_at = 0;
  realtime clock_seen_at = -1;
  realtime window_opened_at = 0;
  int windows = 0;

  always @(code) code_changed_at = $realtime;

  // start is ignored while a calibration runs
  bit running = 0;

  always @(posedge start) begin
    if (!running) begin
      running = 1;
      clock_seen_at = -1;
      windows = 0;
    end
  end

  always @(posedge done or negedge rst_n) running = 0;

  always @(posedge clk_div) if (clock_seen_at < 0) clock_seen_at = $realtime;

  always @(posedge dut.window_open) begin
    window_opened_at = $realtime;
    windows++;
    if ($realtime - code_changed_at < 16 * CYCLE_NS - 0.001)
      fail($sformatf("window opened %0.1f ns after a code change", $realtime - code_changed_at));
    if (windows == 1 && (clock_seen_at < 0 || $realtime - clock_seen_at < 64 * CYCLE_NS))
      fail("first window opened less than 64 cycles after the divided clock started");
  end

  always @(negedge dut.window_open) begin
    if (rst_n === 1'b1 && ($realtime - window_opened_at > 160 * CYCLE_NS + 0.001 ||
                           $realtime - window_opened_at < 160 * CYCLE_NS - 0.001))
      fail($sformatf("window open for %0.1f ns", $realtime - window_opened_at));
  end

  // one calibration from the rise of start
  task automatic check_calibration(input string label, input realtime started_at,
                                   input bit error_expected, input real low_cycles,
                                   input real high_cycles);
    logic [31:0] acceptable;
    logic [31:0] expected;
    realtime deadline;
    real cycles;
    logic [4:0] final_code;

    // done from an earlier calibration falls once start is taken
    repeat (6) if (done === 1'b1) @(posedge clk_ref);
    if (done !== 1'b0 && started_at > $realtime - 100) begin
      fail($sformatf("%s: done still high after start", label));
      return;
    end

    deadline = started_at + (high_cycles + 200) * CYCLE_NS;
    while (done !== 1'b1 && $realtime < deadline) @(posedge clk_ref);
    if (done !== 1'b1) begin
      fail($sformatf("%s: no done within %0.0f cycles", label, high_cycles + 200));
      return;
    end
    cycles = ($realtime - started_at) / CYCLE_NS;
    final_code = code;

    if (error_expected) begin
      if (code !== 5'd16 || error !== 1'b1)
        fail($sformatf("%s: code %0d error %b, expected code 16 with error", label, code, error));
    end else begin
      acceptable = acceptable_codes();
      if (error !== 1'b0) fail($sformatf("%s: error raised", label));
      if ($isunknown(code) || !acceptable[code])
        fail($sformatf("%s: code %0d, expected %s", label, code, code_list(acceptable)));
    end
    if (cycles < low_cycles || cycles > high_cycles)
      fail($sformatf("%s: done after %0.0f cycles, expected %0.0f to %0.0f", label, cycles,
                     low_cycles, high_cycles));
    expected = error_expected ? 32'h0001_0000 : acceptable;
    $display("case %s: %s code %0d (%s) error %b after %0.0f cycles (%0.0f to %0.0f)", NAME,
             label, code, code_list(expected), error, cycles, low_cycles, high_cycles);

    repeat (200) begin
      @(posedge clk_ref);
      if (code !== final_code || done !== 1'b1) begin
        fail($sformatf("%s: code or done moved after done", label));
        break;
      end
    end
  endtask

  // bounds of a whole calibration in clk_ref cycles
  // a search that ends at code 31 has no next code to count, so it takes five
  // windows where the others take seven
  real clock_wait_ns;
  real activity_cycles;
  real low_bound;
  real high_bound;

  task automatic set_bounds(input realtime started_at, input realtime enabled_at);
    logic [31:0] acceptable;
    int fewest_windows;
    int most_windows;
    acceptable = acceptable_codes();
    fewest_windows = acceptable[31] ? 5 : 7;
    most_windows = (acceptable & 32'h7fff_ffff) != 0 ? 7 : 5;
    clock_wait_ns = enabled_at + model.t_start_s * 1e9 - started_at;
    if (clock_wait_ns < 0) clock_wait_ns = 0;
    activity_cycles = 32 * 24.0 / model.frequency_hz(5'd0, VDD33, I_FINE) / (CYCLE_NS * 1e-9);
    low_bound = clock_wait_ns / CYCLE_NS + 64 + fewest_windows * (16 + 160);
    high_bound = clock_wait_ns / CYCLE_NS + activity_cycles + 10 + 64 +
        most_windows * (16 + 160 + 32);
  endtask

  realtime enabled_at;
  realtime started_at;

  initial begin
    failures = 0;
    finished = 0;
    rst_n = 1'b0;
    start = 1'b0;
    en = 1'b0;
    enabled_at = EN_NS;
    if (EN_NS >= 0) begin
      fork
        begin
          #(EN_NS);
          en = 1'b1;
        end
      join_none
    end

    #(25);
    rst_n = 1'b1;
    #(START_NS - 25);
    start = 1'b1;
    started_at = $realtime;
    set_bounds(started_at, EN_NS);

    case (EVENT)
      NONE: begin
        if (EXPECT_ERROR) check_calibration("no clock", started_at, 1, 1024, 1024 + 10);
        else check_calibration("calibration", started_at, 0, low_bound, high_bound);
      end

      RESET_IN_WINDOW: begin
        wait (windows == 3);
        repeat (80) @(posedge clk_ref);
        #(2.5);
        rst_n = 1'b0;
        start = 1'b0;
        #(1);
        if (code !== 5'd16 || done !== 1'b0 || error !== 1'b0 || dut.window_open !== 1'b0)
          fail($sformatf("reset: code %0d done %b error %b window %b", code, done, error,
                         dut.window_open));
        #(47);
        rst_n = 1'b1;
        #(100);
        start = 1'b1;
        started_at = $realtime;
        set_bounds(started_at, EN_NS);
        check_calibration("after reset", started_at, 0, low_bound, high_bound);
      end

      CLOCK_STOPS: begin
        wait (windows == 2);
        repeat (50) @(posedge clk_ref);
        en = 1'b0;
        check_calibration("clock stopped", $realtime, 1, 110 + 3, 110 + 32 + 10);
        start = 1'b0;
        en = 1'b1;
        #(100);
        start = 1'b1;
        started_at = $realtime;
        set_bounds(started_at, started_at - 100);
        check_calibration("restarted", started_at, 0, low_bound, high_bound);
      end

      START_AGAIN: begin
        wait (windows == 2);
        start = 1'b0;
        #(50);
        start = 1'b1;
        check_calibration("start ignored while running", started_at, 0, low_bound, high_bound);
        #(1000);
        start = 1'b0;
        #(50);
        start = 1'b1;
        started_at = $realtime;
        repeat (6) @(posedge clk_ref);
        if (done !== 1'b0 || code !== 5'd16)
          fail($sformatf("start after done: done %b code %0d after 6 cycles", done, code));
        set_bounds(started_at, EN_NS);
        check_calibration("start after done", started_at, 0, low_bound, high_bound);
      end

      // about twenty divided periods, too few for four synchronised edges
      CLOCK_BURST: begin
        en = 1'b1;
        #(model.t_start_s * 1e9 + 20 * 24e9 / model.frequency_hz(5'd16, VDD33, I_FINE));
        en = 1'b0;
        check_calibration("clock burst", started_at, 1, 1024, 1024 + 10);
      end

      default: fail("unknown event");
    endcase

    // stop the ring, which costs most of the simulation time
    en = 1'b0;
    finished = 1;
  end

endmodule
