`timescale 1ps / 1fs
`include "peptrack_fit.svh"

`ifndef NOISE
`define NOISE 1
`endif
`ifndef SEED
`define SEED 1
`endif
`ifndef STEP
`define STEP 10.0
`endif

// coherent sine record: clk starts high, each held value is read late in hold
module record;
  real vinp, vinn;
  real outp, outn;
  logic clk, spd;

  // the model's own settling step must not cut the source's linear pieces
  peptrack #(`PEPTRACK_FIT, .noise(`NOISE), .seed(`SEED), .tick(4 * `STEP)) dut (
      .vinp(vinp), .vinn(vinn), .outp(outp), .outn(outn), .clk(clk), .spd(spd));

  localparam real PI = 3.14159265358979;

  integer points = 132;
  integer tone_bin = 61;
  integer length = 128;
  integer fast = 0;
  real amplitude = 0.25;
  real read = 0.45;
  real step = `STEP;
  real period;
  real frequency;
  string out = "record.csv";
  integer file;

  initial begin
    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("bin=%d", tone_bin));
    void'($value$plusargs("length=%d", length));
    void'($value$plusargs("fast=%d", fast));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("read=%f", read));
    void'($value$plusargs("out=%s", out));
    period = fast ? 6250.0 : 25000.0;
    frequency = tone_bin / (length * period);
    spd = fast[0];
    clk = 1'b1;
    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "cannot write %s", out);
  end

  // sine source, off the clock's grid by half a step
  initial begin
    #(step / 2.0);
    forever begin
      vinp = dut.vcm + amplitude * $sin(2.0 * PI * frequency * $realtime);
      vinn = dut.vcm - amplitude * $sin(2.0 * PI * frequency * $realtime);
      #(step);
    end
  end

  initial begin
    vinp = dut.vcm;
    vinn = dut.vcm;
    #1;
    for (int cycle = 0; cycle < points; cycle++) begin
      #(period / 2.0 - (cycle == 0 ? 1.0 : 0.0));
      clk = 1'b0;
      #(read * period);
      $fwrite(file, "%0d,%.12e\n", cycle, outp - outn);
      #((0.5 - read) * period);
      clk = 1'b1;
    end
    $fclose(file);
    $finish;
  end
endmodule
