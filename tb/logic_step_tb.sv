// Phase step of the twin against the ngspice model
`timescale 1ns/1ps

module logic_step_tb;

  // Run settings, as the model deck sets them
  integer n_int = 15;
  integer frac = 1038090;
  integer gain = 177;
  integer cancel = 1;
  real t_ref0 = 12.2;
  real t_compare = 150.0;
  real t_stop = 1400.0;
  real divider_delay = 0.0;

  logic rst_n = 1'b1;
  logic compare = 1'b0;

  wire        ref_in, ref_pfd, win, clk_div, up, dn, sample;
  wire [47:0] dout;
  wire [47:0] din = {7'd0, 4'd0, gain[7:0], frac[19:0], n_int[4:0], cancel[0], rst_n, ref_in, clk_div};

  pll_datapath datapath (.din(din), .dout(dout));

  loop_twin twin (
    .ratio         (dout[4:0]),
    .enable        (dout[36:5]),
    .pump_code     (dout[40:37]),
    .band          (4'd0),
    .clear         (!compare),
    .window_enable (compare),
    .iso           (1'b0),
    .preset        (1'b0),
    .pump_en       (1'b1),
    .vco_en        (1'b1),
    .rstb          (1'b1),
    .ref_in        (ref_in),
    .ref_pfd       (ref_pfd),
    .win           (win),
    .clk_div       (clk_div),
    .up            (up),
    .dn            (dn),
    .sample        (sample)
  );

  // Report the oscillator's phase at each ref_pfd edge
  always @(posedge ref_pfd)
    $display("cycle %.6f %.9f %.6f", twin.t_now, twin.phase, twin.vctrl);

  // Report each comparison
  always @(twin.compared)
    $display("compare %0d %.6f %.6f %.6f", twin.comparisons, twin.t_compare_ref, twin.t_compare_div, twin.vctrl);

  initial begin
    void'($value$plusargs("n_int=%d", n_int));
    void'($value$plusargs("frac=%d", frac));
    void'($value$plusargs("gain=%d", gain));
    void'($value$plusargs("cancel=%d", cancel));
    void'($value$plusargs("t_ref0=%f", t_ref0));
    void'($value$plusargs("t_compare=%f", t_compare));
    void'($value$plusargs("t_stop=%f", t_stop));
    void'($value$plusargs("divider_delay=%f", divider_delay));

    // Set the twin to the law and start-up of model/loop_model.sp
    // The ring starts at a quarter cycle before its first rising edge and the divider leaves reset at 3.05 ns.
    twin.linear_law = 1;
    twin.f0 = 0.8;
    twin.kvco = 0.176;
    twin.v0 = 0.9;
    twin.window = 5.0;
    twin.pfd_delay = 2.5;
    twin.t_ref0 = t_ref0;
    twin.phase0 = -0.25;
    twin.release_time = 3.05;
    twin.divider_delay = divider_delay;
    twin.v_out0 = 0.9 + ((n_int + frac / 1048576.0) * 0.05 - 0.8) / 0.176;
    twin.v_c1_0 = twin.v_out0;
    twin.v_ctrl0 = twin.v_out0;
    $display("step: N.f %.6f, g %0d, cancellation %0d, reference at %.4f ns, preset %.5f V",
             n_int + frac / 1048576.0, gain, cancel, t_ref0, twin.v_out0);
    twin.go = 1'b1;

    // Reset the logic, then the comparison once both detector inputs are low
    // A reset held from time zero would give no edge to the asynchronous resets.
    #0.1 rst_n = 1'b0;
    #0.35 rst_n = 1'b1;
    #(t_compare - 10.45);
    @(negedge ref_pfd);
    compare = 1'b1;
    #(t_stop - $realtime);
    $display("step done: %0d comparisons, %0d divider edges", twin.comparisons, twin.divider_edges);
    $finish;
  end

endmodule
