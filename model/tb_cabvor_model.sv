// ============================================================================
// tb_cabvor_model.sv   static states and chopped periods of the model
// ============================================================================
`timescale 1ns / 1ps

module tb_cabvor_model;

  localparam realtime SLOT = 625.0;
  localparam realtime GAP  = 4.0;

  logic       PH1, PH2, S1, S2, SH;
  logic [5:0] TRIM;
  real        VRAW, VREF, VAVG;

  cabvor_model dut (.*);

  int  code, periods, count;
  real level1, level2, total, low, high;

  // --------------------------------------------------------------------------
  // One chop period with the slot timing of the phase logic
  // --------------------------------------------------------------------------
  task automatic chop_period(input bit measure);
    fork
      begin
        #(GAP) PH1 = 1'b1;
        #(4 * SLOT - 2 * GAP) PH1 = 1'b0;
        #(2 * GAP) PH2 = 1'b1;
        #(4 * SLOT - 2 * GAP) PH2 = 1'b0;
      end
      begin
        #(SLOT) SH = 1'b1;
        #(SLOT - 2.0) SH = 1'b0;
        #(4.0) S1 = 1'b1;
        #(2 * SLOT - 2 * GAP - 2.0) S1 = 1'b0;
        #(2 * SLOT + GAP + GAP) S2 = 1'b1;
        #(2 * SLOT - 2 * GAP) S2 = 1'b0;
      end
      if (measure)
        repeat (200) begin
          #(8 * SLOT / 200);
          total += VREF;
          count += 1;
          if (VREF < low) low = VREF;
          if (VREF > high) high = VREF;
        end
    join
  endtask

  initial begin
    // averaged level at every code, for the trim records
    if ($test$plusargs("sweep")) begin
      for (int value = 0; value < 64; value++) begin
        TRIM = value[5:0];
        #10 $display("code_vavg_mv %0d %.6f", value, 1000.0 * VAVG);
      end
      $finish;
    end

    if (!$value$plusargs("trim=%d", code)) code = 32;
    if (!$value$plusargs("periods=%d", periods)) periods = 40;
    TRIM = code[5:0];
    {PH1, PH2, S1, S2, SH} = 5'b10000;

    // static chop states
    #100 level1 = VRAW;
    PH1 = 1'b0;
    #(GAP) PH2 = 1'b1;
    #100 level2 = VRAW;
    PH2 = 1'b0;

    // chopped, the last period measured
    repeat (periods - 1) chop_period(1'b0);
    total = 0.0;
    count = 0;
    low   = 1.0e9;
    high  = -1.0e9;
    chop_period(1'b1);

    $display("model_vraw1_mv = %.6f", 1000.0 * level1);
    $display("model_vraw2_mv = %.6f", 1000.0 * level2);
    $display("model_vavg_mv = %.6f", 1000.0 * VAVG);
    $display("model_vref_mv = %.6f", 1000.0 * total / count);
    $display("model_ripple_uv = %.3f", 1.0e6 * (high - low));
    $finish;
  end

endmodule
