// Self-checking bench of tousar_sar with an ideal array and comparator
`timescale 1ns / 1ps

module tousar_sar_tb;

  localparam real PERIOD   = 416.667;
  localparam real HALF     = PERIOD / 2.0;
  localparam real DECISION = 20.0;
  localparam integer CONVERSIONS = 240;
  localparam integer MAX_PRINTED = 40;
  localparam integer MAX_WAIT = 64;

  logic CLK = 1'b0;
  logic RST_N = 1'b1;
  logic TEST_EN = 1'b0;
  logic SCAN_EN = 1'b0;
  logic SCAN_IN = 1'b0;
  logic CMP = 1'b0;

  wire       SAMPLE, CLKC, EOC, DEC, SCAN_OUT;
  wire [8:0] UP, DN;
  wire [9:0] DOUT;

  tousar_sar dut (
    .CLK(CLK), .RST_N(RST_N), .TEST_EN(TEST_EN), .SCAN_EN(SCAN_EN), .SCAN_IN(SCAN_IN),
    .CMP(CMP), .SAMPLE(SAMPLE), .CLKC(CLKC), .UP(UP), .DN(DN), .DOUT(DOUT),
    .EOC(EOC), .DEC(DEC), .SCAN_OUT(SCAN_OUT)
  );

  always #(HALF) CLK = ~CLK;

  // Bookkeeping
  integer failures = 0;
  integer checks = 0;
  integer seed = 7;
  logic [32:0] unknown_seen = '0;

  task automatic miss(input string what);
    failures = failures + 1;
    if (failures <= MAX_PRINTED)
      $display("miss: %s (t = %0.1f ns)", what, $realtime);
  endtask

  // Ideal array and comparator
  // The top plates track vid while SAMPLE is high and hold it after. The comparator decides
  // when CLKC falls and its SR latch holds the result until the next fall. first_threshold
  // models a comparator whose first decision after sampling carries an error.
  real vid = 0.0;
  real held = 0.0;
  real first_threshold = 0.0;
  logic first_decision = 1'b1;

  function automatic real dac_value(input logic [8:0] up, input logic [8:0] dn);
    real value;
    value = 0.0;
    for (int g = 0; g < 9; g++) begin
      if (up[g] === 1'b1) value = value + 2.0 ** g;
      if (dn[g] === 1'b1) value = value - 2.0 ** g;
    end
    return value;
  endfunction

  always @(vid or SAMPLE)
    if (SAMPLE !== 1'b0) begin
      held = vid;
      first_decision = 1'b1;
    end

  always @(negedge CLKC) begin
    real threshold;
    threshold = first_decision ? first_threshold : 0.0;
    first_decision = 1'b0;
    CMP <= #(DECISION) (held + dac_value(UP, DN)) > threshold;
  end

  // Reference model
  integer     ref_cycle = 15;
  logic       ref_sample = 1'b1, ref_eoc = 1'b0, ref_dec = 1'b0, ref_test = 1'b0;
  logic [8:0] ref_up = '0, ref_dn = '0;
  logic [9:0] ref_dout = '0, ref_code = '0;

  function automatic integer lowest_set_bit(input logic [9:0] code);
    for (int i = 0; i < 10; i++)
      if (code[i]) return i;
    return -1;
  endfunction

  always @(posedge CLK or negedge RST_N) begin
    integer j, g;
    logic [9:0] result;
    logic bit_value;
    j = lowest_set_bit(ref_code);
    if (!RST_N) begin
      ref_cycle  <= 15;
      ref_sample <= 1'b1;
      ref_up     <= '0;
      ref_dn     <= '0;
      ref_dout   <= '0;
      ref_eoc    <= 1'b0;
      ref_dec    <= 1'b0;
      ref_test   <= 1'b0;
      ref_code   <= '0;
    end else if (TEST_EN && SCAN_EN) begin
      ref_code   <= {ref_code[8:0], SCAN_IN};
      ref_cycle  <= 15;
      ref_sample <= 1'b1;
      ref_up     <= '0;
      ref_dn     <= '0;
      ref_eoc    <= 1'b0;
    end else if (ref_cycle == 11 || ref_cycle == 15) begin
      if (ref_cycle == 11) begin
        result = {ref_dn, CMP};
        if (ref_test)
          ref_dec <= (j < 0) ? 1'b0 : result[j];
        else
          ref_dout <= result;
      end
      ref_eoc    <= ref_cycle == 11;
      ref_cycle  <= 0;
      ref_sample <= 1'b1;
      ref_up     <= '0;
      ref_dn     <= '0;
      ref_test   <= TEST_EN;
    end else begin
      if (ref_cycle >= 2) begin
        g = 10 - ref_cycle;
        bit_value = CMP;
        if (ref_test && j >= 0 && g >= j)
          bit_value = ref_code[g + 1];
        ref_dn[g] <= bit_value;
        ref_up[g] <= !bit_value;
      end
      ref_sample <= ref_cycle == 0;
      ref_eoc    <= 1'b0;
      ref_cycle  <= ref_cycle + 1;
    end
  end

  // Output checks
  task automatic note_unknowns;
    logic [32:0] outputs;
    outputs = {SAMPLE, CLKC, UP, DN, DOUT, EOC, DEC, SCAN_OUT};
    for (int i = 0; i < 33; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown_seen[i] = 1'b1;
  endtask

  task automatic compare(input string phase, input logic clkc_expected);
    checks = checks + 1;
    note_unknowns();
    if (SAMPLE !== ref_sample) miss($sformatf("%s: SAMPLE %b, model %b", phase, SAMPLE, ref_sample));
    if (CLKC !== clkc_expected) miss($sformatf("%s: CLKC %b, model %b", phase, CLKC, clkc_expected));
    if (UP !== ref_up) miss($sformatf("%s: UP %b, model %b", phase, UP, ref_up));
    if (DN !== ref_dn) miss($sformatf("%s: DN %b, model %b", phase, DN, ref_dn));
    if (DOUT !== ref_dout) miss($sformatf("%s: DOUT %0d, model %0d", phase, DOUT, ref_dout));
    if (EOC !== ref_eoc) miss($sformatf("%s: EOC %b, model %b", phase, EOC, ref_eoc));
    if (DEC !== ref_dec) miss($sformatf("%s: DEC %b, model %b", phase, DEC, ref_dec));
    if (SCAN_OUT !== ref_code[9]) miss($sformatf("%s: SCAN_OUT %b, model %b", phase, SCAN_OUT, ref_code[9]));
    if ((UP & DN) !== 9'b0) miss($sformatf("%s: UP and DN both set, %b", phase, UP & DN));
  endtask

  // CLK high, then CLK low, each just before the following edge
  always @(posedge CLK) begin
    #(HALF - 2.0);
    compare($sformatf("cycle %0d, CLK high", ref_cycle), 1'b1);
  end

  always @(negedge CLK) begin
    #(HALF - 2.0);
    compare($sformatf("cycle %0d, CLK low", ref_cycle), ref_sample);
  end

  // Stimulus helpers
  // Inputs move a little after the falling edge, well clear of the rising edge that samples them.
  task automatic low_phase;
    @(negedge CLK);
    #5;
  endtask

  task automatic run_to_cycle(input integer cycle);
    integer waited;
    waited = 0;
    do begin
      low_phase();
      waited = waited + 1;
    end while (ref_cycle != cycle && waited < MAX_WAIT);
    if (ref_cycle != cycle)
      miss($sformatf("cycle %0d never came", cycle));
  endtask

  // Input sampled in this frame, result read in the next
  task automatic run_frame(input real input_lsb);
    if (ref_cycle != 0)
      run_to_cycle(0);
    vid = input_lsb;
    run_to_cycle(0);
  endtask

  function automatic integer ideal_code(input real input_lsb);
    integer code;
    code = $rtoi($ceil(input_lsb + 512.0)) - 1;
    if (code < 0) code = 0;
    if (code > 1023) code = 1023;
    return code;
  endfunction

  task automatic check_conversion(input string name, input real input_lsb, input integer expected);
    run_frame(input_lsb);
    if (DOUT !== expected[9:0])
      miss($sformatf("%s: Vid %0.3f LSB gave DOUT %0d, expected %0d", name, input_lsb, DOUT, expected));
  endtask

  task automatic check_decision(input string name, input real input_lsb, input logic expected);
    run_frame(input_lsb);
    if (DEC !== expected)
      miss($sformatf("%s: Vid %0.3f LSB gave DEC %b, expected %b", name, input_lsb, DEC, expected));
  endtask

  // Ten shifts, MSB first, from a low phase with the sequencer in any state. The bits that
  // fall out on SCAN_OUT come back in readback.
  task automatic scan_load(input logic [9:0] code, output logic [9:0] readback);
    TEST_EN = 1'b1;
    SCAN_EN = 1'b1;
    for (int i = 9; i >= 0; i--) begin
      SCAN_IN = code[i];
      readback[i] = SCAN_OUT;
      low_phase();
    end
    SCAN_EN = 1'b0;
    SCAN_IN = 1'b0;
  endtask

  task automatic load_code(input string name, input logic [9:0] code, input logic [9:0] previous);
    logic [9:0] readback;
    scan_load(code, readback);
    if (readback !== previous)
      miss($sformatf("%s: read back %b, expected %b", name, readback, previous));
  endtask

  // TEST_EN is taken at R0, so the frame running when it falls is still a test frame
  task automatic leave_test_mode;
    TEST_EN = 1'b0;
    run_to_cycle(0);
  endtask

  // Test frames on both sides of T(k) = k - 512 LSB
  task automatic check_transition(input string name, input logic [9:0] code);
    real offsets [8];
    real level;
    offsets = '{-200.0, -3.5, -0.75, -0.25, 0.25, 0.75, 3.5, 200.0};
    level = $itor(code) - 512.0;
    for (int i = 0; i < 8; i++)
      if (code == 0)
        check_decision(name, offsets[i], 1'b0);
      else
        check_decision(name, level + offsets[i], offsets[i] > 0.0);
  endtask

  // Unused scan pins toggling while TEST_EN is low
  logic scan_noise = 1'b0;

  always @(negedge CLK) begin
    #7;
    if (scan_noise) begin
      SCAN_EN = $random(seed);
      SCAN_IN = $random(seed);
    end
  end

  // Sequence
  real        input_lsb;
  integer     unknown_count;

  initial begin
    // Reset with the clock stopped low, then with it running
    #5 RST_N = 1'b0;
    #5 compare("reset, before any clock edge", 1'b1);
    repeat (2) @(posedge CLK);
    low_phase();
    RST_N = 1'b1;

    // Conversions of seeded random inputs, some beyond full scale
    for (int n = 0; n < CONVERSIONS; n++) begin
      input_lsb = ($unsigned($random(seed)) % 1200000) / 1000.0 - 600.0;
      if (n == CONVERSIONS / 2) scan_noise = 1'b1;
      check_conversion("conversion", input_lsb, ideal_code(input_lsb));
    end
    scan_noise = 1'b0;
    SCAN_EN = 1'b0;
    SCAN_IN = 1'b0;

    // Codes at the ends and next to the middle transition
    check_conversion("conversion", -0.25, 511);
    check_conversion("conversion", 0.25, 512);
    check_conversion("conversion", -511.75, 0);
    check_conversion("conversion", 511.75, 1023);

    // Scan load, read back through a second load
    load_code("scan read back", 10'b1010011001, 10'b0);
    load_code("scan read back", 10'd512, 10'b1010011001);

    // Test frames around T(k)
    check_transition("test k=512", 10'd512);
    load_code("scan read back", 10'd256, 10'd512);
    check_transition("test k=256", 10'd256);
    load_code("scan read back", 10'd768, 10'd256);
    check_transition("test k=768", 10'd768);
    load_code("scan read back", 10'd513, 10'd768);
    check_transition("test k=513", 10'd513);
    load_code("scan read back", 10'd0, 10'd513);
    check_transition("test code 0", 10'd0);

    leave_test_mode();
    check_conversion("conversion below T(513)", 0.75, 512);
    check_conversion("conversion above T(513)", 1.25, 513);
    check_conversion("conversion below T(768)", 255.75, 767);
    check_conversion("conversion above T(768)", 256.25, 768);

    // First decision reads 0 up to +2 LSB. A conversion shows the error, and the forced
    // test frame for k = 513 must still flip at T(513) = +1 LSB.
    first_threshold = 2.0;
    check_conversion("memory error, conversion", 1.5, 511);
    load_code("scan read back", 10'd513, 10'd0);
    check_decision("memory error, k=513", 0.25, 1'b0);
    check_decision("memory error, k=513", 0.75, 1'b0);
    check_decision("memory error, k=513", 1.25, 1'b1);
    check_decision("memory error, k=513", 1.75, 1'b1);
    load_code("scan read back", 10'd512, 10'd513);
    check_decision("memory error, k=512 unforced", 1.5, 1'b0);
    check_decision("memory error, k=512 unforced", 2.5, 1'b1);
    first_threshold = 0.0;

    // Scan entered in cycle 5 of a conversion
    leave_test_mode();
    vid = 100.25;
    run_to_cycle(5);
    load_code("scan in cycle 5", 10'd768, 10'd512);
    check_decision("after scan in cycle 5, k=768", 255.75, 1'b0);
    check_decision("after scan in cycle 5, k=768", 256.25, 1'b1);
    leave_test_mode();
    check_conversion("after scan in cycle 5, conversion", 100.25, 612);

    // Reset in the middle of a frame, away from any edge
    run_to_cycle(7);
    #50 RST_N = 1'b0;
    #5 compare("reset in cycle 7", 1'b1);
    #20 RST_N = 1'b1;
    load_code("read back after reset", 10'd0, 10'd0);
    leave_test_mode();
    check_conversion("conversion after reset", -37.5, 474);

    // Figures
    unknown_count = 0;
    for (int i = 0; i < 33; i++)
      unknown_count = unknown_count + unknown_seen[i];
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknown_count);
    $finish;
  end

  // A bench that hangs must not pass
  initial begin
    #(PERIOD * 20000);
    $display("bench did not finish");
    $fatal(1);
  end

endmodule
