// Self-checking testbench of opal_ctrl against a cycle model of the sequencer
`timescale 1ns/1ps

module opal_ctrl_tb;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic pre_ok = 1'b0;
  logic pg = 1'b0;
  logic led_on = 1'b0;
  logic bias_en, pump_en, pre, clkp, soft_start, led_en, ready;
  int failures = 0;
  int checks = 0;

  opal_ctrl dut (.*);

  always #250 clk = ~clk;

  // cycle model
  int m_sync, m_phase, m_count, m_settle, m_pre_ok_d1, m_pre_ok_d2, m_pg_d1, m_pg_d2;
  logic m_clkp, m_bias_en, m_pump_en, m_pre, m_soft, m_ready;
  localparam int M_OFF = 0, M_BIAS = 1, M_PRE = 2, M_RAMP = 3, M_RUN = 4;

  task automatic model_clear();
    m_sync = 0; m_phase = M_OFF; m_count = 0; m_settle = 0;
    m_pre_ok_d1 = 0; m_pre_ok_d2 = 0; m_pg_d1 = 0; m_pg_d2 = 0;
    m_clkp = 0; m_bias_en = 0; m_pump_en = 0; m_pre = 0; m_soft = 0; m_ready = 0;
  endtask

  task automatic model_step();
    int next_phase, settle_was;
    if (m_sync < 2) begin
      m_sync++;
      return;
    end
    next_phase = m_phase;
    settle_was = m_settle;
    case (m_phase)
      M_OFF:  next_phase = M_BIAS;
      M_BIAS: if (m_count >= 23) next_phase = m_pre_ok_d2 ? M_RAMP : M_PRE;
      M_PRE:  if (m_pre_ok_d2) next_phase = M_RAMP;
      M_RAMP: if (m_pg_d2) next_phase = M_RUN;
      M_RUN:  if (m_settle < 20) m_settle++;
    endcase
    m_clkp    = (m_phase == M_RAMP || m_phase == M_RUN) ? !m_clkp : 1'b0;
    m_bias_en = m_phase != M_OFF;
    m_pump_en = m_phase >= M_PRE;
    m_pre     = m_phase == M_PRE && !m_pre_ok_d2;
    m_soft    = m_phase == M_RAMP;
    m_ready   = m_phase == M_RUN && settle_was == 20 && m_count >= 64;
    if (m_count < 127) m_count++;
    m_pre_ok_d2 = m_pre_ok_d1; m_pre_ok_d1 = pre_ok;
    m_pg_d2 = m_pg_d1; m_pg_d1 = pg;
    m_phase = next_phase;
  endtask

  always @(posedge clk or negedge en) begin
    if (!en) model_clear();
    else model_step();
  end

  task automatic check(string what, logic got, logic want);
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 20) $display("FAIL %0t %s: got %b, want %b", $time, what, got, want);
    end
  endtask

  always @(negedge clk) begin
    check("bias_en", bias_en, m_bias_en);
    check("pump_en", pump_en, m_pump_en);
    check("pre", pre, m_pre);
    check("clkp", clkp, m_clkp);
    check("soft_start", soft_start, m_soft);
    check("ready", ready, m_ready);
    check("led_en", led_en, led_on & m_ready);
  end

  // scenarios
  task automatic cold_start(int pre_ok_after, int pg_after, int hold);
    en = 1'b1;
    fork
      begin repeat (pre_ok_after) @(posedge clk); #37 pre_ok = 1'b1; end
      begin repeat (pg_after) @(posedge clk); #91 pg = 1'b1; end
    join
    repeat (hold) @(posedge clk);
  endtask

  int seed = 7;

  initial begin
    void'($urandom(seed));
    model_clear();
    repeat (3) @(posedge clk);

    // cold start: precharge, ramp, run, LED pulses
    cold_start(30, 90, 40);
    led_on = 1'b1; repeat (10) @(posedge clk); #13 led_on = 1'b0;

    // disable, then re-enable with VOUT still charged
    #100 en = 1'b0; repeat (5) @(posedge clk);
    #60 en = 1'b1;
    repeat (8) @(posedge clk); #20 led_on = 1'b1;
    repeat (80) @(posedge clk); led_on = 1'b0;

    // disable in RAMP
    en = 1'b0; pre_ok = 1'b0; pg = 1'b0; repeat (4) @(posedge clk);
    fork
      cold_start(20, 200, 0);
      begin repeat (50) @(posedge clk); #5 en = 1'b0; end
    join
    repeat (10) @(posedge clk);

    // random inputs, fixed seed
    for (int cycle = 0; cycle < 3000; cycle++) begin
      @(posedge clk);
      #($urandom % 400 + 20);
      if ($urandom % 97 == 0) en = ~en;
      if ($urandom % 13 == 0) pre_ok = ~pre_ok;
      if ($urandom % 17 == 0) pg = ~pg;
      if ($urandom % 5 == 0) led_on = ~led_on;
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
