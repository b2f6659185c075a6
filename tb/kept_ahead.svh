// Phase error kept after each of the next divider edges
// The includer defines KEPT_MASH, the path of the datapath's modulator, and AHEAD.

// After divider edge k the datapath keeps dphi[k+1] while its modulator already forms dphi[k+5], so ahead[m] is the
// phase kept after edge k + 4 + m. The modulator is stepped forward at the held word as rtl/mash111.sv does.
real ahead [0:AHEAD-1];

task predict_kept;
  logic [19:0] word, sum1, sum2, sum3, delay1, delay2;
  logic [2:0]  carry1, carry2, carry3;
  logic [20:0] next1, next2, next3;
  word = `KEPT_MASH.frac;
  sum1 = `KEPT_MASH.sum1;
  sum2 = `KEPT_MASH.sum2;
  sum3 = `KEPT_MASH.sum3;
  carry1 = `KEPT_MASH.carry1;
  carry2 = `KEPT_MASH.carry2;
  carry3 = `KEPT_MASH.carry3;
  delay1 = `KEPT_MASH.sum1_delay1;
  delay2 = `KEPT_MASH.sum1_delay2;
  for (int m = 0; m < AHEAD; m++) begin
    ahead[m] = $itor(int'(carry2[1]) + int'(carry3[0]) - int'(carry3[1])) - delay2 / 1048576.0;
    next1 = sum1 + word;
    next2 = sum2 + sum1;
    next3 = sum3 + sum2;
    delay2 = delay1;
    delay1 = sum1;
    sum1 = next1[19:0];
    sum2 = next2[19:0];
    sum3 = next3[19:0];
    carry1 = {carry1[1:0], next1[20]};
    carry2 = {carry2[1:0], next2[20]};
    carry3 = {carry3[1:0], next3[20]};
  end
endtask
