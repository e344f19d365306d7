`timescale 1ps / 1fs

// self-checking testbench of the model: power-up, both modes, a mode change, and the cell's
// reset (clk held high, so that both held nodes track) with an unknown mode pin
module check;
  real vinp, vinn;
  real outp, outn;
  logic clk, spd;

  // every pedestal term nonzero, so that each is checked
  peptrack #(.noise(0), .boost_fine1(0.2e-3), .boost_fine2(-0.5e-3), .boost_fast1(0.4e-3),
             .boost_fast2(-0.8e-3), .memory_fine(-0.3e-3), .memory_fast(-0.6e-3)) dut (
      .vinp(vinp), .vinn(vinn), .outp(outp), .outn(outn), .clk(clk), .spd(spd));

  localparam real FINE_PERIOD = 25000.0;
  localparam real FAST_PERIOD = 6250.0;
  localparam real READ = 0.45;

  // the model against its own pedestal, and the specification's function limit
  localparam real TOLERANCE = 0.1e-3;
  localparam real FUNCTION_LIMIT = 10e-3;

  integer errors = 0;
  integer checks = 0;
  bit armed = 0;

  function automatic bit unknown(real value);
    return value != value;
  endfunction

  function automatic real pedestal(bit fast, real level, real moved);
    real x = level - dut.vcm;
    real value = 0.0;
    real power = 1.0;
    real coefficient[4];
    if (fast) coefficient = '{dut.pedestal_fast0, dut.pedestal_fast1, dut.pedestal_fast2, dut.pedestal_fast3};
    else coefficient = '{dut.pedestal_fine0, dut.pedestal_fine1, dut.pedestal_fine2, dut.pedestal_fine3};
    foreach (coefficient[k]) begin
      value += coefficient[k] * power;
      power *= x;
    end
    if (fast) return value + moved * (dut.boost_fast0 + dut.boost_fast1 * x + dut.boost_fast2 * x * x);
    return value + moved * (dut.boost_fine0 + dut.boost_fine1 * x + dut.boost_fine2 * x * x);
  endfunction

  task automatic fail(string what);
    errors++;
    $display("FAIL at %0t ps: %s", $realtime, what);
  endtask

  task automatic expect_known(string where);
    checks++;
    if (unknown(outp) || unknown(outn) || $isunknown(dut.fast))
      fail($sformatf("%s: unknown output (outp %f, outn %f, mode %b)", where, outp, outn, dut.fast));
  endtask

  task automatic expect_unknown(string where);
    checks++;
    if (!unknown(outp) || !unknown(outn)) fail($sformatf("%s: output known (%f, %f)", where, outp, outn));
  endtask

  // one sampling cycle on a differential dc input, set after the gate nodes are boosted and
  // checked late in hold; the pedestal follows the input's move since the boost, which here is
  // also the step from the last sample
  real last_difference = 0.0;

  task automatic cycle(real period, real difference, bit fast);
    real expected;
    real moved = (difference - last_difference) / 2.0;
    #(0.05 * period);
    vinp = dut.vcm + difference / 2.0;
    vinn = dut.vcm - difference / 2.0;
    #(0.45 * period);
    clk = 1'b0;
    #(READ * period);
    expected = vinp + pedestal(fast, vinp, moved) - vinn - pedestal(fast, vinn, -moved)
        + (fast ? dut.memory_fast : dut.memory_fine) * (difference - last_difference);
    last_difference = difference;
    expect_known($sformatf("held %.3f V", difference));
    checks++;
    if ((outp - outn) - expected > TOLERANCE || expected - (outp - outn) > TOLERANCE)
      fail($sformatf("held %.6f V for %.3f V, expected %.6f V", outp - outn, difference, expected));
    if (!fast && ((outp - outn) - difference > FUNCTION_LIMIT || difference - (outp - outn) > FUNCTION_LIMIT))
      fail($sformatf("held %.6f V for %.3f V, beyond the function limit", outp - outn, difference));
    #((0.5 - READ) * period);
    clk = 1'b1;
  endtask

  // each level twice, so that the second cycle sees no move since the boost
  task automatic levels(real period, bit fast);
    real difference[5] = '{0.5, -0.5, 0.0, 0.25, -0.25};
    foreach (difference[k]) begin
      cycle(period, difference[k], fast);
      cycle(period, difference[k], fast);
    end
  endtask

  // no unknown output once the reset is released
  always @(outp, outn)
    if (armed && (unknown(outp) || unknown(outn))) fail("unknown output after reset");

  initial begin
    // power-up: the held nodes are unknown until they have tracked
    vinp = dut.vcm;
    vinn = dut.vcm;
    spd = 1'bx;
    clk = 1'b1;
    #100;
    expect_unknown("power-up");

    // reset held with the mode pin unknown, then with it driven
    #(2 * FINE_PERIOD);
    expect_unknown("reset with spd unknown");
    spd = 1'b0;
    clk = 1'b0;
    #(FINE_PERIOD / 2.0);
    clk = 1'b1;
    #(2 * FINE_PERIOD);
    expect_known("reset held");
    checks++;
    if (outp - vinp > TOLERANCE || vinp - outp > TOLERANCE) fail("top plate does not track in reset");

    // released: fine mode
    armed = 1;
    levels(FINE_PERIOD, 0);

    // mode change in hold takes effect at the next track
    vinp = dut.vcm + 0.2;
    vinn = dut.vcm - 0.2;
    last_difference = 0.4;
    #(FINE_PERIOD / 2.0);
    clk = 1'b0;
    #(0.2 * FINE_PERIOD);
    spd = 1'b1;
    #(0.3 * FINE_PERIOD);
    clk = 1'b1;
    levels(FAST_PERIOD, 1);

    // and back
    spd = 1'b0;
    levels(FINE_PERIOD, 0);

    // a second reset, released in fast mode
    armed = 0;
    spd = 1'bx;
    #(FINE_PERIOD);
    clk = 1'b0;
    #(FINE_PERIOD);
    expect_unknown("unknown mode in hold");
    spd = 1'b1;
    clk = 1'b1;
    #(2 * FINE_PERIOD);
    expect_known("second reset held");
    armed = 1;
    levels(FAST_PERIOD, 1);

    if (errors == 0) $display("model check passed: %0d checks", checks);
    else $display("model check failed: %0d of %0d checks", errors, checks);
    $finish;
  end
endmodule
