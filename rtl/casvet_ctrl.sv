// =============================================================================
// casvet_ctrl.sv        CASVET conversion sequencer and SAR register
// =============================================================================

`timescale 1ns/1ps

module casvet_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       chain_done,

  output logic       smp,
  output logic       cmp_clk,
  output logic [6:0] dac_a_p,
  output logic [6:0] dac_b_p,
  output logic       dac_r_p,
  output logic [6:0] dac_a_n,
  output logic [6:0] dac_b_n,
  output logic       dac_r_n,
  output logic       share1,
  output logic       share2a,
  output logic       share2b,
  output logic       write1,
  output logic       write2a,
  output logic       write2b,
  output logic       chop,
  output logic       pre,
  output logic       start,
  output logic [7:0] dout,
  output logic       dvalid,
  output logic       late
);

  // ---------------------------------------------------------------------------
  // Cycle numbers
  // ---------------------------------------------------------------------------
  localparam int unsigned CYCLES      = 20;
  localparam int unsigned SHARE_ON    = 2;
  localparam int unsigned FIRST_CMP   = 3;
  localparam int unsigned LAST_CMP    = 10;
  localparam int unsigned RELEASE     = 11;
  localparam int unsigned CHAIN_START = 12;
  localparam int unsigned WRITE_OFF   = 1;

  // DAC control word {a_p, b_p, r_p, a_n, b_n, r_n}, r_p at bit 15
  localparam logic [29:0] DAC_RESET = {7'h7f, 7'h00, 1'b0, 7'h7f, 7'h00, 1'b1};

  // ---------------------------------------------------------------------------
  // Reset synchronizer
  // ---------------------------------------------------------------------------
  logic [1:0] rst_pipe;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_pipe <= 2'b00;
    else        rst_pipe <= {rst_pipe[0], 1'b1};
  end

  assign rst_sync_n = rst_pipe[1];

  // ---------------------------------------------------------------------------
  // Cycle counter and parity
  // ---------------------------------------------------------------------------
  logic [4:0] cycle;
  logic [4:0] cycle_next;
  logic       parity;

  assign cycle_next = (cycle == CYCLES - 1) ? 5'd0 : cycle + 5'd1;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      cycle  <= 5'(CYCLES - 1);
      parity <= 1'b1;
    end else begin
      cycle <= cycle_next;
      if (cycle_next == 0) parity <= ~parity;
    end
  end

  // ---------------------------------------------------------------------------
  // Rising-edge phases
  // ---------------------------------------------------------------------------
  logic [7:0] decision;
  logic       smp_window, smp_cut;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      smp_window <= 1'b0;
      share1  <= 1'b0;
      share2a <= 1'b0;
      share2b <= 1'b0;
      chop    <= 1'b0;
      pre     <= 1'b0;
      dout    <= 8'h00;
      dvalid  <= 1'b0;
    end else begin
      smp_window <= (cycle_next == 0) || (cycle_next == 1);
      pre    <= (cycle_next == RELEASE);
      dvalid <= (cycle_next == RELEASE);

      if (cycle_next == SHARE_ON) begin
        share1  <= 1'b1;
        share2a <= ~parity;
        share2b <= parity;
      end else if (cycle_next == RELEASE) begin
        share1  <= 1'b0;
        share2a <= 1'b0;
        share2b <= 1'b0;
      end

      if (cycle_next == RELEASE) begin
        chop <= ~chop;
        dout <= decision;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Falling-edge phases
  // ---------------------------------------------------------------------------
  logic cmp_enable;

  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      write1     <= 1'b0;
      write2a    <= 1'b0;
      write2b    <= 1'b0;
      late       <= 1'b0;
      start      <= 1'b0;
      cmp_enable <= 1'b0;
      smp_cut    <= 1'b0;
      decision   <= 8'h00;
    end else begin
      cmp_enable <= (cycle >= FIRST_CMP - 1) && (cycle < LAST_CMP);
      smp_cut    <= (cycle == 1);

      if (cycle == WRITE_OFF) begin
        write1  <= 1'b0;
        write2a <= 1'b0;
        write2b <= 1'b0;
        late    <= ~chain_done;
      end else if (cycle == RELEASE) begin
        write1  <= 1'b1;
        write2a <= ~parity;
        write2b <= parity;
      end

      if (cycle >= FIRST_CMP && cycle <= LAST_CMP)
        decision[LAST_CMP - cycle] <= cmp;

      // Stage A starts half a cycle after pre ends, so its detectors are armed
      // before I_DAC flows. Start falls half a cycle before the next pre,
      // because pre clears the trip latches and a high start would then turn
      // I_DAC on during the precharge.
      if (cycle == CHAIN_START)   start <= 1'b1;
      else if (cycle == LAST_CMP) start <= 1'b0;
    end
  end

  // The enable only changes while clk is low, so the gated pulse is whole.
  assign cmp_clk = clk & cmp_enable;

  // Sampling ends half a cycle before the share, so the bank can never reach
  // the input through a switch that is still turning off.
  assign smp = smp_window & ~smp_cut;

  // ---------------------------------------------------------------------------
  // Capacitor DAC controls
  // ---------------------------------------------------------------------------
  // The array resets on a rising edge and steps on falling edges. Each edge
  // owns one register and the output is their XOR, so exactly one input of
  // the XOR moves per edge and the controls cannot glitch.
  logic [29:0] dac, dac_rise, dac_fall;
  logic [29:0] dac_rise_next, dac_fall_next;
  logic [6:0]  next_a_p, next_b_p, next_a_n, next_b_n;
  logic        next_r_p, next_r_n;
  logic [2:0]  bit_index;

  assign dac = dac_rise ^ dac_fall;
  assign {dac_a_p, dac_b_p, dac_r_p, dac_a_n, dac_b_n, dac_r_n} = dac;

  always_comb begin
    dac_rise_next = dac;
    if (cycle_next == 0)             dac_rise_next = DAC_RESET;
    else if (cycle_next == SHARE_ON) dac_rise_next[15] = 1'b1;
  end

  always_comb begin
    {next_a_p, next_b_p, next_r_p, next_a_n, next_b_n, next_r_n} = dac;
    bit_index = 3'(LAST_CMP - 1 - cycle);
    if (cycle >= FIRST_CMP && cycle < LAST_CMP) begin
      if (cmp) begin
        next_a_p[bit_index] = 1'b0;
        next_b_n[bit_index] = 1'b1;
      end else begin
        next_b_p[bit_index] = 1'b1;
        next_a_n[bit_index] = 1'b0;
      end
    end else if (cycle == LAST_CMP) begin
      if (cmp) next_r_p = 1'b0;
      else     next_r_n = 1'b0;
    end
    dac_fall_next = {next_a_p, next_b_p, next_r_p, next_a_n, next_b_n, next_r_n};
  end

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) dac_rise <= DAC_RESET;
    else             dac_rise <= dac_rise_next ^ dac_fall;
  end

  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) dac_fall <= '0;
    else             dac_fall <= dac_fall_next ^ dac_rise;
  end

endmodule
