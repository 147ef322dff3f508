`timescale 1ns / 1ps

module quedal_cal_reset;

  localparam int Runs = 2;
  localparam int RunCycles = 80;

  logic clk = 1'b0;
  logic clock_on = 1'b0;

  // one reset is set by its declaration, which schedules no event at time zero,
  // the other by an initial block at time zero
  logic quiet_rst_n = 1'b0;
  logic driven_rst_n;

  logic [Runs-1:0] rst_n;
  logic [Runs-1:0] dec;
  logic [4:0]      code [Runs];
  logic [Runs-1:0] step;
  logic [Runs-1:0] zero;
  logic [Runs-1:0] strobe;
  logic [Runs-1:0] mute;
  logic [Runs-1:0] done;
  logic [Runs-1:0] hold;

  int unknowns = 0;

  assign rst_n = {driven_rst_n, quiet_rst_n};

  always #5 if (clock_on) clk = ~clk;

  for (genvar run = 0; run < Runs; run++) begin : gen_run
    quedal_cal dut (
      .clk(clk),
      .rst_n(rst_n[run]),
      .dec(dec[run]),
      .code(code[run]),
      .step(step[run]),
      .zero(zero[run]),
      .strobe(strobe[run]),
      .mute(mute[run]),
      .done(done[run]),
      .hold(hold[run])
    );

    replica_comparator comparator (
      .code(code[run]),
      .strobe(strobe[run]),
      .threshold(19),
      .stuck(1'b0),
      .stuck_value(1'b0),
      .dec(dec[run])
    );
  end

  // counts the x and z bits of every output of both instances
  task automatic sample(input string point);
    logic [10:0] outputs;
    int found;
    for (int run = 0; run < Runs; run++) begin
      outputs = {code[run], step[run], zero[run], strobe[run], mute[run], done[run], hold[run]};
      found = 0;
      for (int bit_index = 0; bit_index < $bits(outputs); bit_index++) begin
        if ($isunknown(outputs[bit_index])) found++;
      end
      if (found > 0) begin
        $display("UNKNOWN %s, %s reset: code %b step %b zero %b strobe %b mute %b done %b hold %b", point,
                 run == 0 ? "declared" : "driven", code[run], step[run], zero[run], strobe[run], mute[run], done[run],
                 hold[run]);
        unknowns += found;
      end
    end
  endtask

  task automatic set_reset(input logic level);
    quiet_rst_n = level;
    driven_rst_n = level;
  endtask

  initial begin
    driven_rst_n = 1'b0;

    // held from time zero with the clock stopped
    #1 sample("1 ns after time zero, no clock edge");
    #20 sample("21 ns after time zero, no clock edge");

    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk) sample("third clock edge under reset");

    // a whole search
    #2 set_reset(1'b1);
    for (int cycle = 1; cycle <= RunCycles; cycle++) begin
      @(negedge clk) sample($sformatf("cycle %0d after the first release", cycle));
    end

    // asserted again after done, then in the middle of a search
    set_reset(1'b0);
    #1 sample("1 ns after reset asserted after done");
    repeat (3) begin
      @(negedge clk) sample("under reset after done");
    end
    #2 set_reset(1'b1);
    for (int cycle = 1; cycle <= 30; cycle++) begin
      @(negedge clk) sample($sformatf("cycle %0d after the second release", cycle));
    end
    #2 set_reset(1'b0);
    #1 sample("1 ns after reset asserted mid-search");
    repeat (3) begin
      @(negedge clk) sample("under reset mid-search");
    end
    #2 set_reset(1'b1);
    for (int cycle = 1; cycle <= RunCycles; cycle++) begin
      @(negedge clk) sample($sformatf("cycle %0d after the third release", cycle));
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
