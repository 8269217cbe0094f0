# Noise bench

The noise bench (`benches/noise.sp`) runs `.noise` on V(OUTP, OUTN) of komtrim_analog at code 128, with CLK held low so that the switch-driver latches are transparent and the circuit sits at a static operating point. ngspice has no periodic noise analysis and its devices make no noise in a transient, so the figures are an estimate of the clocked DAC's noise from that one state.

## Silent poly resistors

The kit's stand-alone model of res_high_po_1p41 in `libs.ref/sky130_fd_pr/spice` writes its resistance as an expression of the voltage across it. ngspice turns such a resistor into a behavioural source, which makes no noise. A deck of one res_high_po_1p41 (L = 19.15 um) and one plain 4.6875 kohm resistor, each fed 10 uA, gave an integrated noise of 0 V for the poly resistor and 0.279 uV (1 to 2 kHz) for the plain one when the kit was loaded with `.lib .../libs.tech/ngspice/sky130.lib.spice tt`.

The sign-off deck loads the models from `libs.tech/combined`, where res_high_po is built from two resistors with `.model r` cards (head and body), and these do make noise. At tt the resistors inside the DAC give 160 uV of the 310 uV in the 10 Hz to 1 GHz band, most of it from three resistors of the tia: the Miller nulling resistors RZ1 and RZ2 and the input-pair degeneration RS1 give 85 to 89 uV each, and each Rf unit 25 uV.

The bench asks ngspice for each device's integrated contribution (one summary point), and `komtrim/post.py` prints the resistors' share as noise_resistors_uv and fails the run if it is zero, so a change of model files that silences the resistors cannot pass unseen.

## Analysis set-up

| item | setting | reason |
|---|---|---|
| operating point | `optran 0 0 0 100n 10u 0`, then `op` | as in the loop benches, cold Newton, gmin and source stepping mostly fail |
| working point check | Voc within 25 mV of 0.9 V and Vod within 4 LSB of 0.5 LSB, else no analysis | a state away from it (both outputs high) must not give a figure |
| solver | sparse, no klu | klu breaks `.noise` |
| saved vectors | `delete all` before `noise` | the `save` list of the operating point leaves `.noise` with no data to write |
| sweep | 10 Hz to 1 GHz, 20 points a decade | the band of noise_uv, past which the density falls with two poles |

The band stops at 1 GHz, 20 times the 45 MHz unity gain of the differential loop, where the density is 1.1 nV/rtHz against 36 nV/rtHz in the white region and falls with two poles, so the integral has converged. Below 10 Hz the flicker noise adds about 7 uV a decade, which is slow drift of the reference rather than noise.

## Results

`signoff sim signoff/komtrim.toml noise --corner tt,ss_hot,ss_hot_rlow,ss_cold,ff_cold -j 2` at b30dfd2 (GTRIM 16, OTRIM 0, extracted tia):

| corner | at 10 kHz | 10 Hz to 1 GHz | in LSB | resistors alone |
|---|---|---|---|---|
| tt | 61.0 nV/rtHz | 310 uV rms | 0.066 | 160 uV |
| ss_hot | 66.8 nV/rtHz | 333 uV rms | 0.071 | 172 uV |
| ss_hot_rlow | 60.1 nV/rtHz | 313 uV rms | 0.067 | 163 uV |
| ss_cold | 52.7 nV/rtHz | 274 uV rms | 0.059 | 142 uV |
| ff_cold | 57.1 nV/rtHz | 293 uV rms | 0.063 | 150 uV |

The integral that post computes (power-law segments) agrees with ngspice's own onoise_total over the same band to 0.02 % at tt. The row output_noise bounds noise_lsb at 0.1 LSB rms, which keeps the peak-to-peak noise (6.6 sigma) inside 2/3 LSB.
