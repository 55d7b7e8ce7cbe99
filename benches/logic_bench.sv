`timescale 1ns / 1fs

module logic_bench;

  localparam int CASES = 21;
  localparam real LIMIT_NS = 80000.0;

  int failures[CASES];
  bit finished[CASES];

  // corners, en long before start
  logic_case #(.NAME("tt"), .PARAMS("model/params/tt.txt"))
      tt (failures[0], finished[0]);
  logic_case #(.NAME("ss_cold"), .PARAMS("model/params/ss_cold.txt"), .VDD33(3.0),
               .CLOCK_PHASE_NS(1.3))
      ss_cold (failures[1], finished[1]);
  logic_case #(.NAME("ff_hot"), .PARAMS("model/params/ff_hot.txt"), .VDD33(3.6),
               .CLOCK_PHASE_NS(3.7))
      ff_hot (failures[2], finished[2]);

  // fine current and supply
  logic_case #(.NAME("tt_fine_low"), .I_FINE(0.0), .CLOCK_PHASE_NS(2.1))
      tt_fine_low (failures[3], finished[3]);
  logic_case #(.NAME("tt_fine_high"), .I_FINE(20e-6), .CLOCK_PHASE_NS(4.4))
      tt_fine_high (failures[4], finished[4]);
  logic_case #(.NAME("ss_cold_fine_high"), .PARAMS("model/params/ss_cold.txt"), .VDD33(3.0),
               .I_FINE(20e-6))
      ss_cold_fine_high (failures[5], finished[5]);
  logic_case #(.NAME("ff_hot_fine_low"), .PARAMS("model/params/ff_hot.txt"), .VDD33(3.6),
               .I_FINE(0.0), .CLOCK_PHASE_NS(0.6))
      ff_hot_fine_low (failures[6], finished[6]);

  // order of en and start
  logic_case #(.NAME("en_with_start"), .EN_NS(2000.0), .START_NS(2000.0))
      en_with_start (failures[7], finished[7]);
  logic_case #(.NAME("clock_in_first_window"), .EN_NS(2500.0), .START_NS(2000.0),
               .CLOCK_PHASE_NS(2.9))
      clock_in_first_window (failures[8], finished[8]);
  logic_case #(.NAME("clock_after_first_window"), .EN_NS(4000.0), .START_NS(2000.0),
               .CLOCK_PHASE_NS(1.7))
      clock_after_first_window (failures[9], finished[9]);
  logic_case #(.NAME("clock_just_in_time"), .EN_NS(11500.0), .START_NS(2000.0))
      clock_just_in_time (failures[10], finished[10]);
  logic_case #(.NAME("clock_too_late"), .EN_NS(13000.0), .START_NS(2000.0), .EXPECT_ERROR(1))
      clock_too_late (failures[11], finished[11]);
  logic_case #(.NAME("no_clock"), .EN_NS(-1.0), .EXPECT_ERROR(1), .CLOCK_PHASE_NS(3.1))
      no_clock (failures[12], finished[12]);

  // search at the ends of the range
  logic_case #(.NAME("ring_fast"), .PARAMS("tests/cases/ring_fast.txt"))
      ring_fast (failures[13], finished[13]);
  logic_case #(.NAME("ring_slow"), .PARAMS("tests/cases/ring_slow.txt"), .CLOCK_PHASE_NS(4.2))
      ring_slow (failures[14], finished[14]);
  logic_case #(.NAME("ring_very_fast"), .PARAMS("tests/cases/ring_very_fast.txt"))
      ring_very_fast (failures[19], finished[19]);
  logic_case #(.NAME("clock_twice_reference"), .PARAMS("tests/cases/ring_twice_reference.txt"),
               .I_FINE(0.0))
      clock_twice_reference (failures[20], finished[20]);

  // events during a calibration
  logic_case #(.NAME("reset_in_window"), .EVENT(1), .CLOCK_PHASE_NS(0.9))
      reset_in_window (failures[15], finished[15]);
  logic_case #(.NAME("clock_stops"), .EVENT(2), .CLOCK_PHASE_NS(2.4))
      clock_stops (failures[16], finished[16]);
  logic_case #(.NAME("start_again"), .EVENT(3), .CLOCK_PHASE_NS(3.3))
      start_again (failures[17], finished[17]);
  logic_case #(.NAME("clock_burst"), .EN_NS(-1.0), .EVENT(4), .CLOCK_PHASE_NS(1.1))
      clock_burst (failures[18], finished[18]);

  int total;
  int unfinished;
  bit all_finished;

  initial begin
    all_finished = 0;
    while (!all_finished && $realtime < LIMIT_NS) begin
      #(100);
      all_finished = 1;
      for (int index = 0; index < CASES; index++) if (!finished[index]) all_finished = 0;
    end

    total = 0;
    unfinished = 0;
    for (int index = 0; index < CASES; index++) begin
      total += failures[index];
      if (!finished[index]) unfinished++;
    end
    if (unfinished > 0) $display("cases unfinished at %0.0f ns: %0d", LIMIT_NS, unfinished);
    $display("cases = %0d", CASES);
    $display("failures = %0d", total + unfinished);
    $finish;
  end

endmodule
