* highop: operating point of komtrim_analog at code 128 reached from both outputs at 1.4 V

.param vdd=1.8
.include harness.inc
vcode code 0 128
.nodeset v(OUTP)=1.4 v(OUTN)=1.4

.control
save v(OUTP) v(OUTN)
op
let voc = (v(OUTP) + v(OUTN))/2
let vod = v(OUTP) - v(OUTN)
echo "highop_voc_v = $&voc"
echo "highop_vod_v = $&vod"
.endc
.end
