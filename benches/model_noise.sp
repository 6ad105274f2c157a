comparator input-referred noise at both tails

* model/fit.py selects Sparse after the header, because KLU breaks .noise

* tie INN to the rail, as VOUT is in the circuit
vdd vdd 0 {vdd}
vrange range_high 0 {vdd}
rrange_slow range_slow 0 1k
rrange_fast range_high range_fast 1k

* bias NB like the reference, with the other comparator's gate load, as in the operating-point bench
ibs vdd nbs 0.25u
xnbs nbs nbs 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
cnbs nbs 0 1p
ibf vdd nbf 0.25u
xnbf nbf nbf 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
cnbf nbf 0 1p

* load each output with the driver's first stage
.subckt load in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
.ends load

* hold each comparator at its trip point: INP follows OUT back, through a 1 Gohm and 1 F low-pass
* The loop sets the operating point and is open above a nanohertz, so the noise analysis sees the open
* comparator. With OUT at mid-rail every stage sits in its linear range.
bfbs fbs 0 v = v(vdd) + 0.5 * v(vdd) - v(lps)
rlps outs lps 1g
clps lps 0 1
vacs inps fbs dc 0 ac 1
xslow inps vdd outs range_slow nbs vdd 0 comparator
xls outs vdd 0 load

bfbf fbf 0 v = v(vdd) + 0.5 * v(vdd) - v(lpf)
rlpf outf lpf 1g
clpf lpf 0 1
vacf inpf fbf dc 0 ac 1
xfast inpf vdd outf range_fast nbf vdd 0 comparator
xlf outf vdd 0 load

.control
set wr_singlescale
set wr_vecnames

* read the operating point of both loops
op
let trip_slow = 1000 * (v(inps) - v(vdd))
let trip_fast = 1000 * (v(inpf) - v(vdd))
let out_slow = v(outs)
let out_fast = v(outf)
echo "trip_slow_mv = $&trip_slow"
echo "trip_fast_mv = $&trip_fast"
echo "out_slow_v = $&out_slow"
echo "out_fast_v = $&out_fast"

* take each comparator's spectrum referred to its input, 20 points a decade from 100 Hz to 10 GHz, and its total
noise v(outs) vacs dec 20 100 10g
rusage time
print inoise_total onoise_total
setplot previous
wrdata noise_slow.txt inoise_spectrum onoise_spectrum
noise v(outf) vacf dec 20 100 10g
rusage time
print inoise_total onoise_total
setplot previous
wrdata noise_fast.txt inoise_spectrum onoise_spectrum
.endc

.end
