// ============================================================================
// tb_logic.sv   self-checking phase logic bench around the model
// ============================================================================

`timescale 1ns/1ps

module tb_logic;

  localparam real HalfClock     = 625.0;
  localparam real Period        = 8.0 * HalfClock;
  localparam real Sample        = 5.0;
  localparam int  Trim          = 32;
  localparam int  ResetPeriods  = 10;
  localparam int  SettlePeriods = 40;
  localparam int  WindowPeriods = 4;

  // Limits, in ns and V
  localparam real GapMin      = 2.0;
  localparam real GapMax      = 10.0;
  localparam real ResetDelay  = 50.0;
  localparam real MeanError   = 1.0e-3;
  localparam real Drift       = 30.0e-6;
  localparam real Follow      = 10.0e-6;
  localparam real LevelError  = 10.0e-6;
  localparam real SplitMin    = 1.0e-3;
  localparam real AverageLow  = 0.460;
  localparam real AverageHigh = 0.540;

  logic CLK = 1'b0;
  logic RST_N = 1'b0;
  wire  PH1, PH2, S1, S2, SH;
  real  vraw, vref, vavg;

  int checks = 0;
  int failures = 0;

  cabvor_phase dut (.CLK(CLK), .RST_N(RST_N), .PH1(PH1), .PH2(PH2),
                    .S1(S1), .S2(S2), .SH(SH));

  cabvor_model model (.PH1(PH1), .PH2(PH2), .S1(S1), .S2(S2), .SH(SH),
                      .TRIM(6'(Trim)), .VRAW(vraw), .VREF(vref), .VAVG(vavg));

  always #(HalfClock) CLK = ~CLK;

  initial begin
    string sdf;
    if (!$value$plusargs("sdf=%s", sdf))
      $fatal(1, "tb_logic: +sdf=PATH is missing");
    $sdf_annotate(sdf, dut);
  end

  task automatic check(bit ok, string label);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0.3f ns", label, $realtime);
    end
  endtask

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // --------------------------------------------------------------------------
  // Expected outputs, {PH1, PH2, S1, S2, SH}
  // --------------------------------------------------------------------------
  `include "phase_slots.svh"

  task automatic check_outputs(string label, logic [4:0] expected);
    logic [4:0] actual;
    string      names [5];
    actual = {PH1, PH2, S1, S2, SH};
    names  = '{"SH", "S2", "S1", "PH2", "PH1"};
    for (int index = 0; index < 5; index++)
      check(actual[index] === expected[index],
            $sformatf("%s: %s = %b, expected %b", label, names[index], actual[index], expected[index]));
  endtask

  // --------------------------------------------------------------------------
  // Break-before-make gap
  // --------------------------------------------------------------------------
  // Watched from the first reset on, so reset entry mid-state is covered too
  bit  watch = 1'b0;
  real ph1_fall = -1.0;
  real ph2_fall = -1.0;
  real gap_min = 1.0e9;
  real gap_max = 0.0;

  task automatic check_gap(real fall, string label);
    real gap;
    if (fall < 0.0) begin
      check(1'b0, {label, " with no earlier falling edge"});
      return;
    end
    gap = $realtime - fall;
    if (gap < gap_min) gap_min = gap;
    if (gap > gap_max) gap_max = gap;
    check(gap >= GapMin && gap <= GapMax, $sformatf("%s gap %0.3f ns", label, gap));
  endtask

  always @(negedge PH1) if (watch) ph1_fall = $realtime;
  always @(negedge PH2) if (watch) ph2_fall = $realtime;
  always @(posedge PH2) if (watch) check_gap(ph1_fall, "PH1 fall to PH2 rise");
  always @(posedge PH1) if (watch) check_gap(ph2_fall, "PH2 fall to PH1 rise");

  always @(PH1 or PH2)
    if (watch && PH1 !== 1'b0 && PH2 !== 1'b0)
      check(1'b0, $sformatf("PH1 = %b and PH2 = %b overlap", PH1, PH2));

  // --------------------------------------------------------------------------
  // Sample and share lines against the phases
  // --------------------------------------------------------------------------
  // Only while chopping: reset entry raises S1 and SH before PH1 returns.
  bit  chopping = 1'b0;
  real sh_fall = -1.0;

  always @(negedge SH) sh_fall = $realtime;

  always @(posedge S1)
    if (chopping)
      check(sh_fall >= 0.0 && $realtime > sh_fall && $realtime - sh_fall < HalfClock,
            "S1 rises without SH falling just before");

  always @(S1 or S2 or SH or PH1 or PH2)
    if (chopping) begin
      if (S1 !== 1'b0 && PH1 !== 1'b1) check(1'b0, "S1 high outside PH1");
      if (SH !== 1'b0 && PH1 !== 1'b1) check(1'b0, "SH high outside PH1");
      if (S2 !== 1'b0 && PH2 !== 1'b1) check(1'b0, "S2 high outside PH2");
      if (S1 !== 1'b0 && SH !== 1'b0)  check(1'b0, "S1 and SH high together");
      if (S2 !== 1'b0 && S1 !== 1'b0)  check(1'b0, "S1 and S2 high together");
    end

  // --------------------------------------------------------------------------
  // Slots and model levels
  // --------------------------------------------------------------------------
  real level1 = 0.0;
  real level2 = 0.0;
  int  level_count = 0;

  // Release reset half a slot before a clock edge, then check each slot
  // of the following periods at mid-slot and VRAW at the end of each state.
  task automatic release_and_check(int periods, bit levels);
    realtime start;
    #(HalfClock / 2.0);
    RST_N = 1'b1;
    #(HalfClock / 4.0);
    check_outputs("held after release", ResetPattern);
    @(posedge CLK);
    start = $realtime;
    #(HalfClock / 2.0);
    chopping = 1'b1;
    for (int slot = 0; slot < 8 * periods; slot++) begin
      #(start + HalfClock * (slot + 0.5) - $realtime);
      check_outputs($sformatf("slot %0d", slot % 8), slot_pattern(slot % 8));
      if (levels && (slot % 8 == 3 || slot % 8 == 7)) begin
        #(HalfClock / 2.0 - 2.0 * Sample);
        if (slot % 8 == 3) level1 += vraw;
        else begin
          level2 += vraw;
          level_count++;
        end
      end
    end
  endtask

  task automatic assert_reset(string label);
    chopping = 1'b0;
    RST_N = 1'b0;
    #(ResetDelay);
    check_outputs({label, ", reset asserted"}, ResetPattern);
    #(3.0 * HalfClock);
    check_outputs({label, ", reset held"}, ResetPattern);
  endtask

  // Mean of VREF over the given number of periods
  task automatic vref_mean(int periods, output real mean);
    real total = 0.0;
    int  count = 0;
    repeat (int'(periods * Period / Sample)) begin
      #(Sample);
      total += vref;
      count++;
    end
    mean = total / count;
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  initial begin
    real vraw_reset, earlier, settled;

    // Reset from an unknown state, clock running
    #(3.0 * HalfClock);
    check_outputs("reset from unknown state", ResetPattern);
    watch = 1'b1;
    #(ResetPeriods * Period);
    check_outputs("reset held", ResetPattern);
    vraw_reset = vraw;
    check(magnitude(vref - vraw) <= Follow,
          $sformatf("VREF %0.6f V does not follow VRAW %0.6f V in reset", vref, vraw));
    check(vavg >= AverageLow && vavg <= AverageHigh,
          $sformatf("VAVG %0.6f V outside %0.3f V to %0.3f V", vavg, AverageLow, AverageHigh));

    // Chopping until settled, released while CLK is low
    @(negedge CLK);
    release_and_check(SettlePeriods - 2 * WindowPeriods, 1'b1);
    vref_mean(WindowPeriods, earlier);
    vref_mean(WindowPeriods, settled);
    level1 /= level_count;
    level2 /= level_count;

    check(magnitude(level1 - vraw_reset) <= LevelError,
          $sformatf("VRAW %0.6f V late in PH1 is not the reset level %0.6f V", level1, vraw_reset));
    check(magnitude(level1 - level2) >= SplitMin,
          $sformatf("chop states split by %0.3f mV, too little to show a wrong sample slot",
                    (level1 - level2) * 1e3));
    check(magnitude(0.5 * (level1 + level2) - vavg) <= LevelError,
          $sformatf("mean of the state levels %0.6f V is not VAVG %0.6f V", 0.5 * (level1 + level2), vavg));
    check(magnitude(settled - earlier) <= Drift,
          $sformatf("VREF still moves by %0.3f uV over %0d periods", (settled - earlier) * 1e6, WindowPeriods));
    check(magnitude(settled - vavg) <= MeanError,
          $sformatf("settled VREF %0.6f V is %0.4f mV from VAVG %0.6f V", settled, (settled - vavg) * 1e3, vavg));

    $display("vref_settled = %0.6f", settled);
    $display("vavg = %0.6f", vavg);
    $display("state_split_mv = %0.4f", (level1 - level2) * 1e3);

    // Reset asserted in chop state 2, released while CLK is high
    @(posedge CLK);
    @(posedge CLK);
    @(posedge CLK);
    #(HalfClock / 2.0);
    assert_reset("state 2");
    @(posedge CLK);
    release_and_check(2, 1'b0);

    // Reset asserted while S1 tracks, released while CLK is low
    @(posedge CLK);
    @(posedge CLK);
    #(HalfClock / 2.0);
    assert_reset("state 1");
    @(negedge CLK);
    release_and_check(2, 1'b0);

    $display("gap_min_ns = %0.3f", gap_min);
    $display("gap_max_ns = %0.3f", gap_max);
    $display("checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule
