* noise: differential output noise of komtrim_analog at code 128, latches transparent

.param vdd=1.8
.include harness.inc
vcode code 0 128

* This is a small-signal .noise at one static operating point with CLK held low. ngspice has no
* periodic noise analysis and its devices are silent in a transient, so the noise of the clocked
* DAC is estimated from this state. klu is left off because it breaks .noise.

.control
set num_threads=1

* ngspice solves the operating point from a cold start, where Newton, gmin and source stepping
* mostly fail for this circuit, so the pseudo-transient goes first as in the loop benches
optran 0 0 0 100n 10u 0
save v(OUTP) v(OUTN)
op
let voc = (v(OUTP) + v(OUTN))/2
let vod = v(OUTP) - v(OUTN)
echo "noise_voc_v = $&voc"
echo "noise_vod_v = $&vod"

* a state away from 0.9 V common mode and half an LSB of Vod is not the working point, so the
* analysis is skipped there and the missing spectrum fails the bench
if (abs(voc - 0.9) < 0.025) & (abs(vod - 0.00234375) < 0.01875)
  * the input source only names the analysis, the output spectrum does not depend on it
  alter @vref[acmag] = 1
  delete all

  * one summary point gives each device's integrated contribution, read back to show that the
  * kit's poly resistors make noise
  noise v(OUTP,OUTN) vref dec 20 10 1g 1
  set wr_singlescale
  set wr_vecnames
  setplot noise1
  wrdata noise.txt onoise_spectrum
  setplot noise2
  print all > noise_parts.txt
else
  echo "noise: operating point away from the working point, no analysis run"
end
.endc
.end
