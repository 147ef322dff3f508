`timescale 1ns / 1ps

module quedal_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  output logic [4:0] code,
  output logic       step,
  output logic       zero,
  output logic       strobe,
  output logic       mute,
  output logic       done,
  output logic       hold
);

  // the replica bias needs seven cycles after a code change, the replica step only two
  localparam logic [3:0] HoldRise = 4'd6;
  localparam logic [3:0] ZeroRelease = 4'd7;
  localparam logic [3:0] StepRise = 4'd8;
  localparam logic [3:0] StrobeRise = 4'd10;
  localparam logic [3:0] Decide = 4'd11;

  logic       reset_in_n;
  logic [1:0] reset_sync;
  logic       reset_n;
  logic       running;
  logic [4:0] trial;
  logic [3:0] tick;
  logic [3:0] tick_next;
  logic [4:0] code_kept;

  // rst_n passes through always_comb because a reset held low from time zero gives
  // no negedge in an event-driven simulator, and always_comb runs once at time zero
  always_comb reset_in_n = rst_n;

  // reset release synchroniser
  always_ff @(posedge clk or negedge reset_in_n) begin
    if (!reset_in_n) begin
      reset_sync <= 2'b00;
    end else begin
      reset_sync <= {reset_sync[0], 1'b1};
    end
  end

  assign reset_n = reset_sync[1];

  // search schedule
  assign tick_next = (tick == Decide) ? 4'd0 : tick + 4'd1;
  assign code_kept = dec ? code : code & ~trial;

  // every output is a flop to keep decode glitches away from the analog switches
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      running <= 1'b1;
      trial   <= 5'b10000;
      tick    <= 4'd0;
      code    <= 5'b10000;
      zero    <= 1'b1;
      step    <= 1'b0;
      strobe  <= 1'b0;
      mute    <= 1'b1;
      done    <= 1'b0;
      hold    <= 1'b0;
    end else if (running) begin
      tick   <= tick_next;
      zero   <= tick_next < ZeroRelease;
      step   <= tick_next >= StepRise;
      strobe <= tick_next == StrobeRise;
      // the replica servo's correction holds at every code, so it tracks only until the first
      // bit's tick 6 and then holds through the search, clear of the bias settling after each trial
      hold   <= hold | (tick_next >= HoldRise);

      if (tick == Decide) begin
        code  <= code_kept | (trial >> 1);
        trial <= trial >> 1;
        if (trial[0]) begin
          running <= 1'b0;
        end
      end
    end else begin
      done <= 1'b1;
      mute <= 1'b0;
      hold <= 1'b0;
    end
  end

endmodule
