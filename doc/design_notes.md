# Design notes

Each failure met while designing the channel is kept here with its cause and its fix. Figures
come from the schematic netlists unless a note says otherwise.

## Charge amplifier and bias

**Charge gain at 68% of q/C_f.** With the shaper's C_d hung on the folded cascode's output, the
output node saw the 2.4 MOhm of M_d above about 130 kHz, so the open-loop gain fell to gm x 2.4 MOhm
and the loop gain across the shaping band was only 2 to 3.5. The gain at OUT read 35 uV/e against
51 uV/e for q/C_f, and it followed gm over corners. The fix is a PMOS source follower (body on its
source, 1 uA) between the cascode node AMP and the port OUT, so that C_f, M_f and the reset switch
stay on a node that carries no resistive load. The gain came back to 52.5 uV/e (C_f effective
3.05 fF against 3.13 fF drawn) in `benches/blocks/replica.sp` at tt.

**Reset release kick.** Releasing the RST switch dumped its channel charge onto G, where it was
multiplied by (C_c + C_sensor) / C_c, and OUT then recovered only at I_sat / C_f. Start-up took 86 us
at tt and 121 us at ff. The switch is now minimum length with a half-size dummy on G driven by RSTB,
and the SENSE precharge switch is 0.35 um long, so the net kick is small and start-up is 69 us.

**No start at the slow corner.** A single nfet with L = 20 um failed at the first time point of the
transient at ss. Two L = 10 um devices in series replace it in the bias and in the M_f replica.

**Replica out of step with the amplifier.** The fold source ran in triode (V_SD 0.14 V) and the
replica's sink was not to scale, which left 6 mV between G and the replica's gate. VCP was lowered
and the replica scaled to exactly 1/28 of the amplifier, its sink seven unit devices in series. The
gap is 0.9 mV.

**Benches that passed on nothing.** A failed measure and a failed transient printed empty values
and the deck still exited 0. The benches now preset each value, check it after the measure, check the
transient's end time, and exit 1 on any miss.

**Follower out of headroom at the slow corner.** A pfet_01v8 follower put OUT at 1.53 V on a
1.62 V supply, so its current source sat in triode and the gain at SH fell to 4.1 uV/e with a
2.4 us peak. The follower is now pfet_01v8_lvt, and OUT sits at 1.05 V at ss_000C_1v62.

**Bias noise multiplied into the input.** The first channel noise run gave 429 e at tt, almost
all from the bias: the 0.25 uA diode that makes VPI feeds a 7 uA fold source, so the reference's
current noise reaches the fold node 28 times larger, and VNK, VCP and VCN add theirs. Each of the
four lines is now filtered inside the charge amplifier by a pfet_01v8_lvt pseudo-resistor
(W = 0.42 um, L = 10 um, 1 to 40 000 GOhm over the corners) into a MOS hold capacitor of 0.2 to
0.9 pF, with a switch that bypasses the pseudo-resistor while RST is high so that start-up stays
fast. The pseudo-resistor's gate, source and n-well sit on the line, so no reverse-biased junction
on the held node pulls it off. The held lines sit within 1.6 mV of the bias lines at every corner.
ENC fell to 78 to 87 e.

**A pseudo-resistor with its well on VDD.** The first filters had their n-well on VDD, which gave
10^13 to 10^16 Ohm, so junction leakage and gmin set the held node instead of the line. Moving the
well onto the line fixed it.

**Gate capacitance magnified by the AC coupling.** With C_c at 300 fF, the input device's gate
capacitance counts as C_g (1 + (C_sensor + C_f) / C_c), 1.78 C_g, in the noise. A larger input
device made ENC worse (91 to 111 e against 82 e at ss). C_c is now 1 pF, and ENC is 67, 64 and
76 e at tt, ss and ff. The larger C_c also passes a larger share of SENSE's movement into M_f, 82%
instead of 58%, which the start-up at 70 C feels.

**Filtering VBL lowered the gain.** An ideal filter on VBL took the gain at ss from 5.8 to
4.7 uV/e, because M_d returns signal current into VBL. VBL is left low-impedance.

**Halving I_sat did not lower ENC.** Twenty replica copies (I_sat about 11 pA) cut M_f's share, but
the longer decay integrated more leakage shot noise, and ENC at ff moved only from 88.5 to 84 e.
The replica keeps ten copies.

## Controller

**Outputs unknown after a reset held from time zero.** A reset that is low from the first instant
gives the asynchronous reset no edge in simulation, so the outputs stayed x. The Icarus bench and
the co-simulation wrapper start rst_n high and drive it low shortly after.

**A wrong comparison that the bench could not see.** Writing the decision with `>` instead of `>=`
passed every random firing curve. The bench now has cases where exactly half the injections fire,
at reps 1 and 5, and they catch it.

**Random cases that failed by chance.** A tolerance of one code failed at reps 1 on another seed.
The bench now computes the range of codes that a correct search can reach from the firing curve.

**Comparisons read as redirections.** In the co-simulation deck, `let x = a < b` sent output to a
file named b, so the code checks passed on undefined values. The decks use `lt`, `eq` and `ne`.

## Channel benches

**C_inj calibration through VINJH read 0.27 fF.** With INJ low, INJN reached VINJH only through the
first switch's slow current-limited return path, so an AC source on VINJH hardly reached SENSE. The
benches hold INJ high during the AC runs and drive VINJL, which gives 5.12 fF at tt.

**Co-simulation lost on a second analysis.** The Icarus shim refuses to run again after an AC
analysis ("This VVP simulation has already run"), so `hits_cal` measures a copy of C_inj inside its
single transient (a 1 V step into a 1 fF integrator) and schedules VINJL in real electrons from it.

**Time reversal in the Icarus shim.** A rejected time step right after a controller edge made
ngspice ask the shim for an earlier time than Icarus had reached, and the run printed an error. A
1 ns output delay removed it at first, and it came back at tt after the bias filters went in.
ngspice cuts a rejected step by up to eight, so the controller's outputs now reach the circuit
100 ns after its edges, more than seven 10 ns steps, and the retried step always ends past the
time that Icarus has reached. The reset in the co-simulation wrapper starts at 20 ns, since a
reset edge in the first nanosecond hit the same trap.

**Calibration on an unsettled shaper.** With 1024 cycles between RST release and the first
injection, SH was still 3.9 mV above VBL at the first injection, so the first bit fired on the
release transient and the search ended at code 8 where code 6 belonged. The release transient at SH
lasts about 45 us. The co-simulated controller now waits 3072 cycles.

**Sensor hold that held nothing.** The first `hits_cal` hold tied SENSE to the copy diode's node,
which is as weak as the sensor's own bias, so SENSE stayed at VDD. Driving SENSE from a buffered
copy after RST fell then put a 0.46 V step on SENSE, a signal of about 1.5 million electrons. The
hold now starts while RST still ties AMP to G and ends 2 us after RST falls.

## Shaper, discriminator, DAC and injection switch

**Weak-inversion strings slewed.** The first pseudo-resistor strings ran in weak inversion with one
gate voltage, so the string acted as one long device and the peak moved from 1.85 to 2.44 us
between 100 and 1620 e. A capacitor from A to VSS now divides the swing at A, and the strings run in
moderate inversion with their bodies on VBL and the replica current as high as the headroom at
ss_000C_1v62 allows.

**M_i dominates the remaining nonlinearity.** With M_d replaced by a resistor, M_i alone gave 16.8%
of peak-time movement, against 1.5% for M_d alone, because M_i's channel rises with SH. M_i's
gate now follows A, as described under "Pole-zero cancellation" below.

**No headroom for the pfet_01v8 mirror at 1.62 V.** Its V_SG was 1.1 to 1.28 V. The mirror is now
pfet_01v8_lvt, W = 6 um, L = 6 um.

**Trip delayed on a ramp.** A large second-stage PMOS put about 580 fF on the first-stage output, and
the trip point came 2.4 mV late on a ramp. The second-stage device is now W = 2 um, L = 1 um.

**Slow injection edge at the slow corner.** The first injecting transmission gate took 134 ns at ss
with VINJL at 0.85 V, and it was widened. The switch that replaced it is described under "Injection
switch".

**Slow return at a high VINJH.** With the first switch's limiter, the return took 37 us at VINJH of
1.45 V. The switched return that replaced it takes under 5 ns at any VINJH.

**Kickback into SH when the discriminator fired.** SH jumped 4 to 6 mV when DISC switched. The
second stage's sinks had their gates on the shared VBN, so O2's falling edge pulled VBN down by
9 mV through their gate-drain capacitance, and every VBN mirror in the channel moved with it. The
second-stage sinks now take their gate from a local diode. O1 also railed low at idle, so the
cascode on IOP dropped out and IOP swung by 0.25 V at each firing. A wide low-Vt clamp now holds O1
about 0.2 V above IOP at idle. The SH peak at 1620 e moves by less than 0.07 mV between a firing and
a quiet discriminator at all three corners.

**Ramp trip above the static trip.** The VBL-side input device sat in triode at idle (0.06 V across
it), so the trip on a ramp came 0.4 to 1.9 mV above the static one. The cascode gate is now taken
from a replica of the pair's source, so every first-stage device keeps at least 0.19 V across it at
idle and at the trip. The difference is now 0.02 to 0.06 mV.

**Discriminator over its current budget.** The disc and DAC drew 3.0 uA. The tail is now 1.25 uA
and the second stage 250 nA, for 2.2 uA in all, with the gain at 72 to 90 dB.

**No start from 0 V at the slow corner, again.** After the discriminator change, `hits_cal` at
ss_000C_1v62 failed at its first time point. The new replica diode was one nfet with L = 20 um, the
same device that had stopped the bias. It is now two L = 10 um devices in series.

**Peak past 2 us at the slow corner.** With the kickback gone, the 1620 e peak at ss_000C_1v62
came at 2.06 us. M_d became seven replica units and M_i four, which gave 1.24, 1.50 and 1.73 us at
ff, tt and ss.

**Return too slow at the slow corner.** The first injection switch returned INJN at 0.6 nA into
250 fF, and at ss the second of two 1620 e injections 36 us apart gave 6.1 mV at SH against 9.7 mV
for the first. Longer limiters (about 2.5 nA) gave 4.6 us at ss, and the switched return under
"Injection switch" later replaced them.

### Pole-zero cancellation

M_f saturates at I_sat, so a 1620 e step at OUT (about 83 mV at tt) decays at I_sat / C_f, while
100 e decays exponentially with R_f C_f. Without a cancellation the 1620 e peak came 21.4, 19.3 and
24.1% later than the 100 e peak at tt, ss and ff. The shaper now cancels the amplifier's pole with a
scaled copy of M_f across C_d. The copy saturates as M_f does because its gate comes from the same
VPF current:

| Part | Devices | Purpose |
|---|---|---|
| M_pz | 260 M_f units (nfet_01v8, W = 0.42 um, L = 1 um), X to A | cancels the decay of OUT |
| VGZ | 20 M_f units at I_sat each from two VPF pairs, about 5 pF MOS hold | M_pz's gate, at VBL + V_GS(I_sat) |
| C_x | 5.1 pF, OUT to X | carries OUT to X, since OUT sits up to 0.2 V away from VBL |
| MRX | 130 M_f units, X to VBL | hold X at VBL and empty C_x between pulses |
| C_d | 170 units of C_f's 1.05 um geometry (490 fF) | keeps C_d / C_f over the cap corners |
| M_i | two strings of three units, p-well on A, gate VGI | VGI is held at VGR through about 1 GOhm and follows A through the gate capacitance, so M_i stays linear |

Node A is not a virtual ground. It takes about half of OUT's step through C_d against C_A (206 fF),
so M_pz sees a smaller V_DS than M_f. M_pz therefore has 260 units where C_d / C_f alone would ask
for 170, and the peak time then moves by 3 to 6% at the three corners. The mismatch that remains
leaves charge on C_x after each pulse, which MRX removes (see the first note below).

M_pz, MRX and the VGZ diode use mult on the kit's device. The kit divides a device's mismatch by the
square root of mult, so a bank counts as the average of its units in the mismatch runs. M_i's p-well
sits on A and needs its own isolated well when the shaper is drawn, and its junction to the deep
n-well adds capacitance on A that the schematic does not carry.

The figures below come from `signoff sim signoff/tulip_pixel.toml BENCH --corner C` on the
extracted csa, with the other cells from their schematics.

| Figure | Limit | tt_027C_1v80 | ss_000C_1v62 | ff_070C_1v98 |
|---|---|---|---|---|
| pulse.tpeak_spread_pct | at most 10 | 3.04 | 5.51 | 5.72 |
| pulse.tpeak_us | 0.8 to 2.0 | 1.26 | 1.63 | 0.974 |
| pulse.uv_per_e | | 8.77 | 7.48 | 9.75 |
| noise.enc_e | at most 80 | 55.4 | 56.3 | 79.0 |
| hits_tt.hit_pct, false_pct | 100, 0 | 100, 0 | 100, 0 | 100, 0 |
| hits_tt.train_spread_mv | at most 0.1 | 0.0795 | 0.0631 | 0.0688 |
| hits_tt.train_830_spread_mv | at most 0.1 | 0.0593 | 0.0530 | 0.0432 |
| hits_tt.pedestal_e | at most 20 | 0.64 | 0.57 | 0.70 |
| hits_tt.return_us | at most 30 | 0.0043 | 0.0047 | 0.0040 |
| supply.e_per_mv | at most 10 | | 9.37 | |
| block_shaper.tpeak_us | | 1.03 | 1.18 | 0.965 |

The supply steps fired nothing at ss. Before the cancellation the gain was 9.14, 7.27 and
11.28 uV/e, so it moved most at ff (down 14%). A mismatch run at tt without samples
gives 420, 848 and 1199 e at codes 0, 8 and 15, and the 30-sample run at ff gives code 0 at 315 to
665 e, code 15 at 1011 to 1565 e, steps of 46 to 68 e and a mid-code sigma of 102 e.

VGZ charges its hold from 20 I_sat. In a 30 ms run of the start-up deck at tt, VGZ came within 1 mV
of its operating point 11.4 ms after the supply ramp, VGI 13.6 ms after it, and X within 1 mV of VBL
after 9.1 ms, inside the controller's SETTLE of 52 ms. The other corners were not run.

A first crossing run at ss_000C_1v98, with the bias lines still without wire estimates, gave
tpeak_100 0.818 us and a peak time that moved by 34%. The whole crossing run of the section
"Crossings", made later with the bias wire estimates and the wider trim DAC, gives tpeak_100
0.910 us there and a movement of 4.6%, and 0.9 to 3.0% at the other three crossings. That run was
not repeated at the earlier netlist, so the cause of the difference has not been isolated.

The shaper bench builds VPF as the bias cell does (6 nA into a W = 8 um, L = 1 um pfet diode), and
its amplifier stand-in decays as a saturating M_f with a small-signal time constant of 3 us, since
M_pz is matched to that shape. Its peak times move by 4.1, 2.1 and 2.7% at tt, ss and ff.

**The train of injections lost its peaks.** The first cut held X with two M_f units, and train read
0.175 mV at tt (limit 0.1), with peaks of 15.61, 15.50, 15.46 and 15.43 mV. The charge that M_pz
passes over an injection and its return does not net to zero, because M_pz sees OUT less A's swing
while M_f sees all of OUT. The rest left C_x through M_pz and M_d with a time constant of about
C_x (R_pz + R_d), 40 us, so each injection started below the last one's baseline. X is now held by
130 M_f units. Their current follows M_f's own because VBL does not move, so it nets to zero over a
pulse and drains C_x without adding charge. More units take more of the small pulses' cancelling
current and move their peaks early, so the count trades linearity against the train.

**A linear path on X made the train worse.** A string of four or seven moderate-inversion units
from X to VBL, built like M_d, gave 0.24 and 0.29 mV at ss. Its current follows OUT, and OUT's area
over an injection and its return is far from zero, because M_f returns the negative step quickly and
the positive one at I_sat. The string therefore left more charge on C_x than it removed.

**The supply rejection at the slow corner.** With C_i on VBL, supply.e_per_mv read 10.16 at ss
(limit 10, 7.4 before the cancellation). The worst gain from VDD to SH - VBL was 0.079 V/V at
63 kHz, where OUT carries 0.28 V/V of supply ripple, and the cancellation raises the shaper's gain
below about 100 kHz. C_A on VBL raised the figure to 10.3 e/mV in a probe, and C_i on VSS lowered it
to 9.4, so VBL's own ripple partly cancels OUT's at SH - VBL when SH does not follow VBL. C_i is now
on VSS, and the bench gives 9.37 e/mV. Note that this costs ENC at ff, 79.0 e against 74.2 e with
C_i on VBL, because VBL's noise now reaches SH - VBL (the shaper's VBL sink MN1 is the largest
device share), so ENC has only 1 e of margin at ff.

**ENC at ff rose from 59.4 to 79.0 e with the cancellation.** Without it, OUT's own decay R_f C_f
acted as a further high-pass in front of the CR-RC and took out much of the low-frequency parallel
noise. The cancellation removes that, as it must for a step-like OUT, so the parallel sources grow
in electrons. In the noise bench at ff_070C_1v98 the sensor leakage's shot noise went from 24 to
36 e and M_f's share from 24 to 36 e, while the gain fell from 10.7 to 9.3 uV/e. The 80 e row is
still met, and the 60 e stretch row is missed at ff. At tt and ss, where the leakage is small, ENC
is 55 to 56 e.

The probes for these notes were copies of the hits_tt deck on the extracted csa that inject 100, 830
and 1620 e and then run the four-injection train, so their spread covers three charges. At
ss_000C_1v62 they gave:

| C_x | X held by | M_pz units | C_i to | Spread (%) | train_spread_mv | e_per_mv |
|---|---|---|---|---|---|---|
| 1.7 pF | 2 M_f units | 260 | VBL | 7.4 | 0.102 | |
| 1.2 pF | 2 M_f units | 340 | VBL | 9.5 | 0.083 | |
| 1.7 pF | 2 M_f units | 340 | VBL | 6.1 | 0.105 | |
| 5.1 pF | 7 lvt units in series | 260 | VBL | 0.3 | 0.288 | |
| 5.1 pF | 4 lvt units in series | 260 | VBL | 3.0 | 0.241 | |
| 5.1 pF | 130 M_f units | 260 | VBL | 5.3 | 0.077 | |
| 5.1 pF | 200 M_f units | 260 | VBL | 7.5 | 0.044 | 10.1 |
| 5.1 pF | 260 M_f units | 260 | VBL | 9.6 | 0.024 | |
| 10.2 pF (stacked) | 260 M_f units | 260 | VBL | 6.9 | 0.090 | |
| 10.2 pF (stacked) | 390 M_f units | 260 | VBL | 12.9 | 0.068 | |
| 5.1 pF | 130 M_f units, C_A on VBL | 260 | VBL | 5.4 | 0.066 | 10.3 |
| 5.1 pF | 130 M_f units | 260 | VSS | 5.4 | 0.063 | 9.4 |

## Injection switch

The switch is two low-Vt PMOS devices of W = 1 um and L = 0.35 um. MPL ties INJN to VINJL while INJ
is high, so the rising edge injects C_inj x (VINJH - VINJL), and MPR ties INJN back to VINJH while
INJ is low. INJN is back within 0.1 mV 4 to 5 ns after INJ starts to fall, whatever the charge. The
returned charge leaves AMP below G, where M_f conducts without its I_sat limit, so AMP recovers long
before the next injection 32 us later. The cell draws no bias current, and its VBN and VBP inputs
are not used. An NMOS would be nearly off with VINJL above 0.8 V, so the switch serves VINJH from
0.8 to 1.5 V, where the block bench returns within 7 ns at ss_000C_1v62 and ff_070C_1v98. The
figures below are from `hits_tt` at tt_027C_1v80, ss_000C_1v62 and ff_070C_1v98.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| pedestal_e, zero-charge pedestal | 1.37 e | 0.67 e | 1.70 e | 20 e |
| return_us, longest of four 1620 e and four 830 e returns | 0.0042 us | 0.0047 us | 0.0039 us | 30 us |
| train_spread_mv, four 1620 e injections | 0.046 mV | 0.064 mV | 0.033 mV | 0.1 mV |
| train_830_spread_mv, four 830 e injections | 0.014 mV | 0.013 mV | 0.007 mV | 0.1 mV |

A train spreads because each return leaves a small tail at SH at the next injection, which the first
injection of a train does not see. At the locked corners SH sits 30 to 67 uV below VBL 32 us after a
1620 e return and 6 to 17 uV above it after an 830 e return. At ff_070C_1v62, where M_f's R_f C_f is
the longest of the crossings (6.4 us), AMP is still about 45 uV below its level 32 us after an 830 e
return and SH sits 66 to 68 uV above VBL, which gives the largest 830 e spread (0.069 mV).

**Pedestal from the release, not the injecting edge.** A zero-charge injection moved INJN by 4 to
8 mV when INJ fell, because a W = 4 um low-Vt PMOS released its channel charge onto INJN while only a
current-limited return held it, and that return took several microseconds. SH moved by 107 to 126 e
after the fall and by under 5 e after the rise, where VINJL holds INJN through the switch. The switch
is now one W = 1 um device, and MPR restores INJN within nanoseconds, so the release leaves only a
short doublet that the shaper hardly sees.

**A current-limited return was replaced by a switch.** The return was first a ramp at a quarter of
M_f's I_sat from a copy of the charge amplifier's I_sat source, ended by a comparator that clamped
INJN to VINJH, with a knee detector on VINJH - VINJL that switched in a 9 nA source above about
1200 e. An 830 e return took 21 to 27 us, and its end left SH 0.34 to 0.52 mV (45 to 54 e) above VBL
at the next injection, so four 830 e injections in the controller's pattern spread by 0.33 to
0.46 mV. At ff_070C_1v62 and tt_070C_1v62, where I_sat is lowest, the 830 e return took 30.6 to
35.6 us and missed the 30 us wait. At ss_000C_1v98 the low cap corner made 830 e a 33 mV step on
VINJL, above the knee, since a knee fixed in volts has almost no room between 830 e on the smallest
C_inj and 1620 e on the largest. The ramp source, the clamp with its comparator, the knee detector,
the fast source and the 73-unit load on INJN were removed, and MPR returns every charge at once.

**Switch charge lost to long time steps.** With the default 10 fC charge tolerance, a transient
with 100 ns steps put the release at -1.9 mV where a 5 ns run puts it at 0. `hits_tt` and the block
bench run with chgtol = 1e-17 and reltol = 3e-4, which agree with the 5 ns run within 0.02 mV.

**The return measure found nothing.** `hits_tt` took the return time from 0.5 us after INJ fell,
which suited a ramp. MPR is back within 5 ns, so the measure found no crossing, and signoff voided
the whole run. Each return is now timed from the start of INJ's fall, a return that does not come
back prints 999 us, and the bench lists the measure in may_fail, so a slow return fails only its own
row. The block bench prints 999 us for a missed return alone and exits 1 only when its transient
stops early. Before, it exited 1 on a missed return, and at ff_070C_1v62 and tt_070C_1v62 signoff
counted all of its rows as not measured.

**Small figures read as a missing unit prefix.** `signoff` took a return of 0.004 us against a
30 us limit, and an 830 e spread of 0.0013 mV against 0.1 mV, as figures printed in the wrong unit,
and left the rows unjudged. The configurations list the return times and spreads in as_printed.

**C_inj read 36% high at ss_000C_1v98.** `hits_tt` read 5.50 fF where the low cap corner gives
4.03 fF, so every injection at that crossing was 27% short of its label. The sensor's AC run used
the operating point with INJ low and the injection's AC run the one with INJ high, which ngspice
reached by true gmin stepping. The two differ by 8 uV at AMP, but M_f sits at zero V_DS, where its
capacitance moves steeply. The sensor's run gave the charge gain of a 3.06 fF C_f and the
injection's run that of 2.25 fF, the replica bench's figure at this crossing. Both AC runs now hold
INJ high and share one operating point, and the bench reads 4.03 fF.

## Trim range and mismatch

The `mismatch` bench finds the threshold at codes 0, 8 and 15 of each of 30 fixed-seed mismatch
samples by a charge search with isolated injections, in real electrons from the sample's own C_inj.

**Trim DAC off centre.** The threshold sink was 100 nA from VBN in the discriminator, and the 15
units were 6.9 nA each from VBP. Code 0 put the threshold below zero charge at tt and ff, so DISC
stayed high, and the step was 105 to 120 e. The two sources also scaled differently over the
corners, so mid code read 1004 e at ss against 780 e at ff. The threshold sink was moved into `tdac`
as ten and a half copies of the unit reference diode, so it follows the units. The reference was
four VBP units in series (62.5 nA) into seven diodes, which gave units of about 3.0 nA. Without
mismatch, mid code read 833 e at tt. Over the 30 samples it averaged 840, 906 and 828 e at tt, ss
and ff, the step averaged 50, 53 and 48 e, and codes 0 and 15 stayed between 165 and 705 e and
between 987 and 1577 e. The counts changed later (see "Code 15 under 830 e on a new draw" below).

**Pre-trim spread of 159 e.** The first 10-sample run gave a mid-code sigma of 159 e at tt, almost
all from 1.4 mV rms of discriminator offset: 1.06 mV from the 20 um2 input pair and 0.93 mV from
the 32 um2 low-Vt mirror. The pair is now 51 um2 (W = 32 um, L = 1.6 um, the same W/L) and the
mirror 128 um2 (W = 8 um, L = 16 um). The offset is now about 0.9 mV rms, and the mid-code sigma
is 102, 134 and 80 e at tt, ss and ff.

**Comparator pair loading SH.** A 65 um2 pair put about 110 fF more on SH than the 20 um2 one, so
the gain at SH fell from 9.4 to 8.8 uV/e and the 1620 e peak came 0.14 us later. The pair's gate
now carries most of C_i, and the MIM part is 2 um by 2 um (about 9 fF). Peak times are 1.24, 1.46
and 1.64 us at ff, tt and ss, against 1.24, 1.50 and 1.73 us before, and ENC is 67.0, 64.6 and
76.1 e at tt, ss and ff, against 66.7, 63.8 and 75.5 e.

**Mirror in triode at the trip.** A W = 4 um, L = 20 um mirror needed 0.96 V of V_SG at ff, so
MP2 left saturation once O1 rose to the second stage's trip, and the mid-code threshold at ff rose
from 9.3 to 11.5 mV. The mirror keeps the old W/L of 0.5 at the larger area.

**Firing kicked the cascode bias.** The 0.55 V edge of O1 reaches VCN through MC2 and the clamp,
and VCN, held only by its diode, moved by +8 and then -12 mV at every firing, with the cascode
sources and the replica's source TR behind it. With the larger pair and a replica scaled to it
(W = 32 um, L = 1.6 um), the kick reached SH - VBL, and the peak of a firing 1200 e pulse came
0.3 us early, so tpeak_linear read 28.2% at tt. The replica is back to W = 10 um, L = 0.5 um,
since it only sets the cascode headroom, and a 0.9 pF MOS capacitor (MCV) holds VCN. A firing
now moves the SH peak of 1200 e by 0.006 mV, and tpeak_linear reads 22.8% at tt and 26.1% at ff
(24.0% and 27.0% before).

**C_inj read 5.4 or 7.6 fF in slow samples.** The first version of the bench ran the sensor-pulse
AC with INJ low and the injection AC with INJ high, as the pulse bench does. In some ss samples
the two operating points differed, the ratio at OUT no longer equalled the ratio at SENSE, and
C_inj read 5.4 or 7.6 fF where it is 6.4 fF. Both AC runs now hold INJ high, and C_inj reads
6.38 to 6.44 fF over the 30 samples.

**Operating point short of DC.** At ngspice's default reltol of 1e-3, the operating point of one
ss sample at code 8 left OUT 0.35 mV from its DC level, and the transient moved OUT by 19 mV and
SH by 1.5 mV before the injection, so that code read 1228 e against 1062 e at code 15. The same
tolerance read the SH peak of a 1000 e injection 3.8% high at tt (9.54 mV against 9.18 mV at
reltol 1e-4 and 1e-5). The bench runs at reltol = 1e-4 with an 80 ns step limit, which reads that
peak within 0.1%.

**Code 15 under 830 e on a new draw.** Every change to a netlist reorders the mismatch draws, so
the 30 samples of a corner are a fresh set after each edit. With the shaper's pole-zero
cancellation, sample 23 at ss_000C_1v62 read 502 e at code 8 with a step of only 37 e, and code 15
came to 760 e. The old range covered about 7 steps of 50 e above mid code, about 2.8 sigma at ss.
A step 1.4 times larger with the same mid code (five reference diodes) then put code 0 below zero
charge in two other samples, so DISC was high at rest and the search could not bracket. Moving the
range up and widening it together is what covers both tails: from the 90 samples of that run, the
thresholds at other unit and sink currents were predicted from each sample's own code 0 and code 15,
and a reference of three VBP units in series (83 nA, units of about 4.0 nA) with a sink of nine
diode copies (27 units) gave the most even margins. On a new draw, codes 0 and 15 then read 130 to
595 e and 949 to 1637 e at ss with steps of 49 to 78 e, and 275 to 640 e and 1232 to 1863 e at ff
with steps of 60 to 88 e. The code that brings the threshold to 830 e is now about 5 or 6 rather
than 8, and hits_cal brackets the found threshold with 900 e and 690 e.

**CI near its 30 minutes.** With the wider DAC, the 90 mismatch runs took
7650 s of the 1746 s that CI ran on 8 cores, as each trial recomputes the channel's operating point
through gmin stepping. Better first brackets (mid code from 1000 e, code 0 from eight steps of 70 e)
saved little, since a sample needs about 21 trials either way. The search now stops at a bracket of
12.5 e instead of 5 e, which saves about three trials a sample: 30 samples at tt took 31.7 min of
CPU against 38.5 min, and the rows moved by at most 2 e.

## Layout notes

The shaper's pseudo-resistor strings and their replica have their bodies on VBL, and each bias
filter in the charge amplifier has its n-well on its own line. Each needs an isolated well when the
cells are drawn.

## Bench slips

**Phase margin read off an unwrapped phase.** The loop benches took the loop gain's continuous
phase at crossover, so a margin of 72.9 degrees printed as 432.9. Both loop benches now fold the
phase into one turn before adding 180 degrees.

**Replica bench left at the high supply.** After the I_sat sweep at 1.98 V, `alter vsupply dc =
{vsupply}` failed inside `.control`, so the gain transient ran at 1.98 V. The bench now stores the
nominal supply and restores it.

**A bench's own miss read as a simulator error.** Lines that began with "error:" made signoff void
the whole run, so a peak at the window's edge could not fail its row as a figure. The benches now
print such a miss as "miss:" and give the row a failing value (999 us, 9999 us or -1 degrees).

**Train spread from the solver's tolerance.** At ff_070C_1v98 the four 1620 e peaks of hits_tt
alternated between 18.60 and 18.72 mV, so train read 0.122 mV against 0.1 mV, while the 830 e
peaks agreed within 0.004 mV. A 20 ns step limit made it worse (0.155 mV), and a relative tolerance
of 1e-5 in place of 3e-4 brought it to 0.030 mV at the same run time. At 3e-4 the tolerance on the
0.9 V of SH is 0.27 mV, larger than the spread that the row judges. At 1e-5, though, the operating
point of the channel failed at the crossing ss_000C_1v98, and ngspice's transient fallback left the
filtered bias lines of csa near 0 V, so that crossing read a pedestal of 511952 e. hits_tt now runs
at 3e-5, where that operating point converges and the train rows read 0.070 to 0.078 mV (1620 e) and
0.044 to 0.085 mV (830 e) at the three corners, with the shaper's pole-zero cancellation in place.

**Larger steps in the settle wait of hits_cal.** hits_cal spent about 8 minutes of CPU a run with
its 1 us step limit, almost all in the 52 ms settle wait, and 34 runs of it did not fit in CI. A 10 us
limit, with a 20 us sine on a node of its own holding the steps near 1 us while the channel is busy,
cut a run to about 60 s and found the same code at tt. At 60 C it found code 9 against code 8, and
the Icarus shim printed a time reversal at 52.48 ms: the sine was switched on by a condition in a
B-source, which makes no breakpoint, so a 10 us step ran into the paced part, ngspice rejected it
after Icarus had advanced, and signoff voided the run. The sine is now gated by PWL sources whose
corners are breakpoints and which switch at its zero crossings. The runs at tt 60 C, ss and ff then
printed no reversal and found codes 8, 8 and 8, the codes of the 1 us runs. Three of ten ss mismatch
samples still printed a reversal at the controller's done edge, where the 20 us sine had let a step
grow past 8/7 us before ngspice rejected it. With a 5 us sine the steps stay under 1 us in the paced
parts, and the ten samples ran clean at about 75 s each.

## Sensor reset and supply rejection

**Supply reaching SH through the fold cascode.** The first supply bench gave 157 e/mV at tt. The
hold capacitor of VCPF sat on VDD, so the cascode gate, and with it the fold node, followed the
supply, and the input device's drain conductance turned that into signal. The hold is now an NMOS
capacitor to VSS, the fold cascode and its replica have n-wells on their own sources, and the VPIF
hold grew to 20 x 20 um so that the fold source's gate tracks VDD within 0.5%. The bias cell's
VCP diode is 4 um long, which lowers FOLD and gives the fold source more drain headroom.

**Sensor bias diode on VDD.** With the fold path mended, the sensor bias diode still coupled about
1.4 fF of VDD into SENSE. Its source and n-well now sit on VSQ, a level made by a low-threshold
PMOS follower from the filtered VCN line, and the reset switch pulls SENSE to VSQ instead of VDD.
The supply bench gives 2.2, 7.4 and 4.8 e/mV at tt, ss and ff.

**Removing the reset dummy made the slow corner worse.** The half-size dummy on G is driven by
RSTB, which sits at VDD after reset, so it couples about 0.7 fF of supply into G. Removing it lowered
the figure at tt and ff but raised ss from 6 to 10 e/mV, because its coupling partly cancels the
fold source's own at ss. The dummy stays.

**A longer fold source raised the noise.** A fold source of L = 8 um (W = 28 um) halved its drain
conductance but raised ENC by 8 e at tt, and without a matching replica it also moved G by 26 mV
and doubled I_sat. The fold source stays at L = 4 um.

**Sensor reset not mended.** The reset still leaves SENSE above its operating level, and the
sensor's leakage must bring it down after RST falls. At ff_070C_1v98 (50 pA) this drifts 41 pA into
M_f for milliseconds, so row startup stays open there. Three designs were simulated for a reset that
leaves SENSE at its operating level, each with a servo amplifier that holds SENSE at the filtered VCN
level while RST is high:

1. A low-threshold NMOS source follower from VDD feeds SENSE, and a PMOS-input amplifier sets its
   gate through a level shifter, with a pull-down on SENSE enabled by RST for overshoot. Start-up
   settled in 67 to 93 us at all three corners, but the amplifier's output noise reaches SENSE
   through the follower and the input device's overlap capacitance: ENC 76, 70 and 130 e at tt, ss
   and ff.
2. The same with the follower's gate held on a 0.3 pF capacitor after reset (a bypass switch while
   RST is high, a pseudo-resistor after). The noise fell to 68, 72 and 84 e, still over 80 e at ff
   because the NMOS follower itself gives about twice the shot noise of the PMOS diode in the
   kit's model. Start-up failed at ff: the servo's reference and output shift at the handover, and
   with the follower gate held the leakage alone must bring SENSE back.
3. The PMOS bias diode kept, with its source driven by the servo through a PMOS follower. ENC was
   67, 63 and 77 e, but the diode charges SENSE with only pA to nA, the approach is from below, and
   the excess current at RST release was about 0.1 nA, so start-up failed at every corner.

The common obstacle is that the device that carries the leakage can only source current, and any
overshoot above the operating level must be removed by the leakage itself. A reset that settles
within 50 us at 50 pA needs a bidirectional path whose current is exactly zero after reset, and none
of the three designs achieved that while keeping the shot noise at 2qI.

## Crossings

The locked corners put the slow process with cold, low supply and high passives, and the fast
process with hot, high supply and low passives. The crossings run each block's shortest bench once
at the corners between them, outside CI, from `crossings/crossings.toml` (kind models, kept out of
signoff/ so that CI does not run it). You start them with `make crossings`, which runs two
simulations at a time and prints the row table at the end.

| Crossing | Process | Supply | Temperature | Res and cap |
|---|---|---|---|---|
| ss_000C_1v98 | ss | 1.98 V | 0 C | low |
| ff_070C_1v62 | ff | 1.62 V | 70 C | high |
| tt_000C_1v62 | tt | 1.62 V | 0 C | typical |
| tt_070C_1v62 | tt | 1.62 V | 70 C | typical |

Each block is judged by the figure that shows it working: phase margin and start-up for csa and
bias, peak time for the shaper, DC gain and trim step for disc and tdac, and the step left on INJN
after the wait and the return time for injsw. A limit is the one that the channel's locked or project
rows set for the same figure. The limit of 0.5 mV on INJN is the 20 e pedestal limit on the largest
C_inj of the crossings (6.41 fF). The block benches of shaper and disc take their bias from ideal
250 nA stand-ins, and the injsw bench steps INJN by the nominal C_inj, so they do not see the bias
cell or the cap corner move. The channel benches startup, pulse, replica and hits_tt run beside them
for that reason.

### Results

Every figure comes from the schematic netlists, with the shaper's pole-zero cancellation and the
trim DAC of the section "Trim range and mismatch". The block benches, startup, pulse and replica ran
in one `make crossings` on 2026-12-22 at commit dbe63fe (29 min of wall time, 58 min of CPU, two
simulations at a time). hits_tt ran again after its relative tolerance moved to 3e-5, with
`signoff sim crossings/crossings.toml hits_tt -j 2` at commit f5b06c6, and its rows in the table
come from that run. A figure in bold misses its limit.

| Figure | Limit | ss_000C_1v98 | ff_070C_1v62 | tt_000C_1v62 | tt_070C_1v62 |
|---|---|---|---|---|---|
| block_csa_loop.pm_deg | at least 55 | 73.0 | 75.4 | 74.1 | 75.8 |
| block_csa_loop.ugf_mhz |  | 18.5 | 17.7 | 17.5 | 17.2 |
| block_csa_startup.settle_us | at most 100 | 64.9 | 70.2 | 65.5 | 69.4 |
| startup.vbl_v | at most 0.85 | 0.841 | 0.720 | 0.774 | 0.777 |
| startup.settle_us | at most 100 | 56.5 | **9999** | 55.6 | **9999** |
| replica.rf_1x_gohm |  | 0.770 | 1.61 | 1.09 | 1.76 |
| replica.rf_ratio | 0.8 to 1.2 | 0.999 | 1.02 | 1.00 | 1.01 |
| replica.rf_ratio_fixed |  | 3.13 | 3.14 | 3.12 | 3.12 |
| replica.isat_pa_1v62 |  | 35.3 | 18.9 | 24.7 | 18.1 |
| replica.isat_pa_1v98 |  | 36.8 | 19.8 | 25.9 | 18.5 |
| replica.gain_uv_per_e |  | 77.6 | 43.1 | 56.5 | 56.5 |
| replica.cf_eff_ff |  | 2.07 | 3.72 | 2.83 | 2.84 |
| block_shaper.peak_mv_100 |  | 1.12 | 1.29 | 1.19 | 1.17 |
| block_shaper.tpeak_us_100 | 0.8 to 2.0 | 1.30 | 1.03 | 1.01 | 1.00 |
| block_shaper.peak_mv_400 |  | 4.41 | 5.15 | 4.73 | 4.57 |
| block_shaper.tpeak_us_400 |  | 1.30 | 1.07 | 1.02 | 1.03 |
| block_shaper.peak_mv_830 |  | 9.11 | 11.2 | 10.1 | 9.87 |
| block_shaper.tpeak_us_830 |  | 1.20 | 1.12 | 1.02 | 1.08 |
| block_shaper.uv_per_e |  | 11.0 | 13.5 | 12.2 | 11.9 |
| block_shaper.peak_mv_1200 |  | 13.1 | 16.6 | 14.8 | 14.7 |
| block_shaper.tpeak_us_1200 |  | 1.08 | 1.14 | 0.992 | 1.09 |
| block_shaper.peak_mv_1620 |  | 17.7 | 23.0 | 20.4 | 20.3 |
| block_shaper.tpeak_us_1620 | 0.8 to 2.0 | 1.02 | 1.17 | 0.991 | 1.11 |
| block_shaper.rep_vds_mv |  | 529 | 265 | 207 | 229 |
| pulse.cinj_ff |  | 4.03 | 6.41 | 5.12 | 5.12 |
| pulse.peak_mv_100 |  | 0.891 | 0.827 | 0.869 | 0.941 |
| pulse.peak_mv_400 |  | 3.77 | 3.33 | 3.56 | 3.80 |
| pulse.peak_mv_830 |  | 8.38 | 7.05 | 7.70 | 8.11 |
| pulse.peak_mv_1200 |  | 12.7 | 10.4 | 11.6 | 12.0 |
| pulse.peak_mv_1620 |  | 17.8 | 14.4 | 16.2 | 16.6 |
| pulse.tpeak_us_100 | 0.8 to 2.0 | 0.910 | 1.56 | 1.24 | 1.30 |
| pulse.tpeak_us_400 |  | 0.879 | 1.54 | 1.21 | 1.29 |
| pulse.tpeak_us_830 |  | 0.899 | 1.53 | 1.20 | 1.29 |
| pulse.tpeak_us_1200 |  | 0.914 | 1.52 | 1.21 | 1.30 |
| pulse.uv_per_e |  | 10.1 | 8.50 | 9.28 | 9.78 |
| pulse.tpeak_spread_pct |  | 4.64 | 2.49 | 2.96 | 0.856 |
| pulse.tpeak_us | 0.8 to 2.0 | 0.921 | 1.53 | 1.21 | 1.30 |
| block_disc.thr_mv_0 |  | 2.71 | 3.70 | 2.73 | 3.37 |
| block_disc.thr_mv_8 |  | 6.99 | 9.19 | 7.00 | 8.86 |
| block_disc.idd_disc_ua |  | 2.02 | 2.05 | 2.01 | 2.05 |
| block_disc.idd_tdac_ua |  | 0.0824 | 0.0847 | 0.0825 | 0.0845 |
| block_disc.thr_mv_15 |  | 10.8 | 14.0 | 10.8 | 13.7 |
| block_disc.step_mv | at least 0 | 0.536 | 0.690 | 0.535 | 0.689 |
| block_disc.thr_dc_mv_0 |  | 2.63 | 3.67 | 2.65 | 3.31 |
| block_disc.thr_dc_mv_8 |  | 6.89 | 9.15 | 6.91 | 8.79 |
| block_disc.gain_db | at least 60 | 91.4 | 75.6 | 89.5 | 86.1 |
| block_disc.thr_dc_mv_15 |  | 10.7 | 14.0 | 10.7 | 13.7 |
| block_injsw.zero_kick_mv | -0.5 to 0.5 | 0 | 0 | 0 | 0 |
| block_injsw.kick_mv | -0.5 to 0.5 | 0 | 0 | 0 | 0 |
| block_injsw.ret_us | at most 30 | 0.0041 | 0.004 | 0.0042 | 0.0041 |
| block_injsw.ret_us_1620 | at most 30 | 0.0041 | 0.004 | 0.0042 | 0.0042 |
| hits_tt.cinj_ff |  | 4.03 | 6.41 | 5.12 | 5.12 |
| hits_tt.hit_pct | at least 100 | 100 | 100 | 100 | 100 |
| hits_tt.false_pct | at most 0 | 0 | 0 | 0 | 0 |
| hits_tt.train_spread_mv | at most 0.1 | **0.158** | 0.0510 | **0.125** | 0.0702 |
| hits_tt.train_830_spread_mv | at most 0.1 | 0.0091 | 0.0424 | 0.0400 | 0.0475 |
| hits_tt.pedestal_e | at most 20 | 0.803 | 1.90 | 0.821 | 4.16 |
| hits_tt.return_us | at most 30 | 0.0043 | 0.0041 | 0.0043 | 0.0043 |

The discriminator bench takes 610 to 770 s a crossing, almost all of it in its three static sweeps.
The other benches take 1 to 3 s (csa loop, csa start-up, injsw), 7 to 9 s (startup), 14 to 16 s
(shaper), 18 to 23 s (pulse), 40 to 62 s (hits_tt) and 37 to 73 s (replica) of wall time, two
simulations at a time on a shared machine.

The amplifier loop, the start-up of the bias and the replica at low leakage, and the discriminator
hold at every crossing, with at least 73 deg of margin, start-up within 71 us at 0.2 pA of leakage
and at least 75 dB of gain. The trim DAC steps the threshold up at every code, and codes 0 and 15
trip 2.7 to 3.7 mV and 10.8 to 14.0 mV above VBL, around the 830 e peak of the shaper bench (9.1 to
11.2 mV), so DISC stays low with no charge at code 0.

### What fails

**Start-up at 70 C and 1.62 V (open).** The channel's startup bench ends with AMP and OUT railed at
ff_070C_1v62 and tt_070C_1v62. A 6 ms run of the same deck shows SENSE left at 1.07 and 1.23 V by
the reset, 0.46 and 0.48 V above its operating level, and falling at 37 and 41 mV/ms as the 50 pA
of sensor leakage discharges it. Through C_c that drift pushes more than M_f's I_sat of 18 to 19 pA
into M_f, so AMP stays railed at 1.65 V through the whole run, and at this rate SENSE reaches its
level after about 12 ms. This is the open sensor reset of the startup row at ff_070C_1v98. A reset
that leaves SENSE at its operating level would mend it. The block start-up bench carries a fixed
0.2 pA and settles in 65 to 80 us.

**Small pulses peak early at ss_000C_1v98 (mended).** The channel's 100 e pulse peaks at 0.68 us,
under the 0.8 us limit, while 1620 e peaks at 1.31 us. At this crossing I_sat rises to 35.9 pA, so
M_f's resistance falls to 0.79 GOhm, and the low cap corner takes C_f to 2.25 fF. The amplifier's
decay R_f C_f is then 1.8 us, against 3.4 to 6.4 us at the other crossings, and the CR-RC shaper has
no pole-zero cancellation, so a fast decay pulls the small-signal peak early. Large pulses still
decay at I_sat / C_f and peak late, which is why the peak time moves by 48%. With its stand-in decay
set to 1.8 us and its bias to the 285 nA that the bias cell gives here, the shaper bench's 100 e
peak moves from 0.99 to 0.75 us. A decay R_f C_f that holds over the corners, or a pole-zero
cancellation in the shaper, would mend it. A longer shaping time alone has little room, since
1620 e peaks at 1.73 us at ss_000C_1v62. With the shaper's pole-zero cancellation (under "Shaper,
discriminator, DAC and injection switch") the 100 e pulse peaks at 0.910 us here, and the peak time
moves by 4.6% from 100 to 1620 e.

**C_inj read low by the pulse bench at ss_000C_1v98 (mended).** The pulse bench's AC calibration
gave 2.96 fF where hits_tt and replica gave 4.03 fF at the same crossing, because its sensor-pulse
AC ran with INJ low and its injection AC with INJ high. Both AC runs now hold INJ high, and the
pulse bench reads 4.03 fF.

**Train of injections at ss_000C_1v98 and tt_000C_1v62 (open).** hits_tt's four 1620 e peaks spread
by 0.158 and 0.125 mV at these crossings against the 0.1 mV of train. The first peak stands above
the other three (17.86 mV, then 17.73, 17.71 and 17.70 mV at ss_000C_1v98), while the 830 e train
holds within 0.01 and 0.04 mV. The first large pulse leaves charge on the cancellation's C_x that
MRX takes out over tens of microseconds, as described under "Pole-zero cancellation". More MRX
units empty C_x faster but move the small pulses' peaks early, so the cancellation's network must
be sized again for the cold crossings. The locked corners read 0.070 to 0.078 mV.

## Layout

The core is drawn by `layout/csa.tcl` from a device table, a row table and a plate table. The
kit's Magic generators draw the transistors and CRG. C_c, C_inj and C_f are drawn by hand on one
bottom plate on SENSE, and a channel router joins the rows on metal 2 to 4. G and SENSE take no
channel, since each of their pins has a wire of its own down to the plate. Every figure below is from
Magic's extraction unless a note says otherwise.

**Wiring far from its pins.** The first routing took every net that spans two channels to a
metal 4 trunk at the right of the rows, so each track crossed the whole core, and G and SENSE
carried about 45 fF each to VSS. Each trunk now takes a slot near its pins, and the tracks of a
channel are packed from the left.

**Gain lost beside C_f.** The first extraction gave 6.0 uV/e at SH against 9.3 uV/e on the
schematic at tt. Taking the wiring capacitors out of the extracted netlist group by group
showed that 0.6 fF from AMP to G and 0.55 fF from AMP to SENSE alone cost 22% of it: both add to
C_f, the first 1.25 times over through C_c. AMP's trunk now stays 8.4 um from G's and SENSE's,
since Magic couples metal 4 wires up to 8 um apart, C_f sits at the far end of the MIM row with a
ground wire between the wires of its two plates, and the reset switch's contacts cover 30% of
its width with its pins 1.6 um out. Its top plate has one minimum contact and its bottom plate
the least margin, led out on a narrow strip, which took C_f's own wiring from 0.44 to 0.13 fF.

**Tracks coupled across an empty row.** Magic coupled the G track of one channel to the AMP
track of the next, 4.7 um away across a row that holds no metal 3 (0.27 fF). A supply track on
metal 3 across the middle of each row stops it.

**Bias lines kicked by the signal.** 1.8 fF from OUT to VPIF cost 7% of the gain, and 2 fF from
AMP to VGF another 3.6%: a step on OUT moves the held fold-source gate, the fold current follows,
and the loop cancels it through G, so charge stays on C_c. Each channel now orders its tracks in
groups, held bias lines lowest since their many risers then cross no other track, then supplies,
switching lines, signal lines and the quiet nets on top, with a ground track between groups
that must not meet. Trunks of such pairs keep 4.9 um apart and avoid the other's tracks.

**Gate straps beside drain straps.** The gate contacts first sat above the diffusion, under the
drain strap, which gave G to FOLD 4 fF of Miller coupling in the input device. The gates now join
below the diffusion beside the source strap, each gate rises beyond the source end, and the
drain strap stands 0.7 um above the diffusion. G to FOLD is 3.1 fF.

**Reset edges left on the held bias lines.** After RST fell, VCPF, VCNF and VNKF sat 3 to 7 mV
off for good, against 0.3 to 1.4 mV on the schematic, because RSTB's trunk ran the height of the
core beside them and over their tracks (1.4 fF to VCPF, 4.1 fF to VPIF). RSTB's trunk now stands
beyond the rows' left edge, each bypass switch's gate contact sits beyond its source, away from
the held node, and VSS reaches every channel so that a ground track is always at hand.

**Start-up slowed by VGF's wiring.** The start-up bench settled in 146 us at tt on the extraction
against 71 us on the schematic, and taking VGF's wiring capacitors out alone gave 75 us: VGF is
charged by the 200 pA of its pseudo-resistor source. Joining the replicas' straps in the row, tying
each diode's gate to its drain inside the cell and putting that source beside the replicas took
VGF from 34 to 21 fF and the start-up to 133 us at tt and 138 us at ss, still over 100 us. A
start-up source now charges VGF at about ten times the current of MPF1 and MPF2 while RST is
high (MSGF on VPF, switched by MBYGF on RSTB), and VGF then comes down to its level within about
20 us of the release. The start-up takes 64 us at tt and 61 us at ss.

**Loop bench on an extracted cell.** The loop bench moved C_f to its probe by the schematic's
device name, which an extracted cell does not keep. The loop benches now measure the whole
capacitance from AMP to SENSE with G and SENSE held, cancel it with a negative copy, and put a
positive copy behind the probe. On the schematic before the changes below, `benches/loop.sp`
gives 66.23 deg at tt against 66.30 deg with the old method.

**G and SENSE on the router's tracks.** With C_c, C_inj and C_f as separate MIMs at the foot of
the core, G and SENSE ran on tracks up to 38 um long in the channels beside the input row and
the replica row, with ground tracks beside them, and carried 25 and 19 fF to ground, which gave
88 e at ff_070C_1v98. C_inj and C_f now stand on an extension of C_c's bottom plate, so SENSE
needs no wire between the three, and C_c's top plate lies under the whole input row, so every
pin of G drops straight onto it on metal 4. The MIM pins beyond the input row's end go up to the
channel above it, so no channel is left between the plate and the row. G and SENSE came to 15
and 17 fF.

**A metal 4 plate over C_c.** Covering C_c's top plate with metal 4 for the landings gave G 3.8
fF to the substrate in Magic's extraction, from the plate's edges. The top plate is now contacted
only under each landing.

**C_c stacked.** C_c is now 2 pF in two stacked MIMs, the second on metal 4 over the first, with
G between two plates of SENSE. SENSE's plate to the substrate is half the size for the same
value. The second MIM's bottom plate is G's metal 4 again, and Magic gives its edges 3.4 fF to
the substrate, of which a margin of SENSE's plate 1.2 um wide all round took only 0.3 fF, so
the stack gained only 0.2 e over one layer of 1.5 pF.

**Steps on OUT on the held fold-source gate.** After the plate, 1.8 fF from OUT to VPIF, through
the follower source's own gate and its wiring beside the 20 um VPIF hold capacitor, still cost
3% of the gain and 0.8 e. The follower source MSFB now takes VPI, whose bias cell holds it at
low impedance, and sits in the sink row, away from every VPIF device.

**A floating node in the start-up source.** The first start-up source for VGF had its switch on
VDD and the VPF device on VGF. After reset the node between them floats, and .noise gave it so
much noise that 0.008 fF from it to AMP cost 0.9 e at ff, while on the schematic it gave 0.8 e
less than a circuit without the source. The switch now sits on VGF and the VPF device on VDD,
which holds the node at VDD, and the schematic's ENC matches that of a circuit without the
source within 0.1 e.

**SENSE beside the VSQ rail.** Turning the sensor bias diode and reset switch round, so that
SENSE leaves them at the bottom, put SENSE's strap beside the VSQ tap rail and raised SENSE to
VSQ from 1.35 to 2.04 fF. Leading SENSE out beyond the n-well's edge on a longer strap raised it
to 1.69 fF and lengthened the strip of the plate. Both were taken back. VSQ carries the
follower's noise, so each fF from SENSE to VSQ costs about 0.3 e at ff.

**ENC still over 78 e with the wiring cut.** With the plate, the stack, the follower source on VPI
and C_f sized for 3.1 fF, the extraction gave 79.4 e at ff_070C_1v98. About 29 fF from G and
SENSE to ground remain, 7 fF of it in the input device's gate fingers, 3.6 fF at the edges of
C_c's metal 4 and 14 fF under SENSE's plate, and each fF costs about 0.15 e. The input device's
1/f noise was 70% of its share at ff. The input device and its replica are now nfet_01v8_lvt,
whose 1/f noise in the kit's models is about 15 times lower at the shaping frequencies, and W is
35 um in 28 fingers (1.25 um each, the replica one of them). The extraction then gives 48, 48 and
59 e at tt, ss and ff.

**A C_inj calibration that needs a well-posed operating point.** On the extraction at
ss_000C_1v62, the pulse and hits_tt benches read C_inj as 7.80 fF from their two AC runs at
1 MHz, while the MIM is 6.41 fF at this corner and the same decks read 6.65 fF with gmin at
1e-12 or with both runs at INJ high. ngspice's dynamic gmin stepping fails on the INJ-low
operating point there, and taking a few wiring capacitors on INJN, RG or VGF out of the netlist
moves the reading anywhere from 5.7 to 6.6 fF. The current into SENSE during the 830 e return
is about 6.5 pA, but hits_tt prints 7.7 pA against the 6.9 pA row. Both benches are unchanged.

**Where the drawn core stands.** The core is 83.2 by 120.9 um (10 062 um2). Drawn at the
sizes above, its extraction gives these figures in the channel, against the schematic before
the changes of this section:

| Figure | tt_027C_1v80 | ss_000C_1v62 | ff_070C_1v98 | Schematic before (tt, ss, ff) |
|---|---|---|---|---|
| enc, ENC (e) | 48.2 | 48.0 | 59.2 | 67.5, 69.5, 77.5 |
| pm, loop margin (deg) | 78.3 | 78.1 | 79.5 | 66.3, 77.2, 63.0 |
| startup (us) | 64.5 | 61.4 | not settled | 71.4, 75.6, not settled |
| tpeak (us) | 1.53 | 1.77 | 1.26 | 1.48, 1.71, 1.23 |
| gain of the sensor pulse at SH (uV/e) | 8.98 | 6.99 | 10.97 | 8.88, 6.72, 11.19 |
| power (uW) | 24.4 | | | 23.7 |

The loop's crossing is 3.5 MHz on the extraction against 12 MHz on the schematic, because AMP
carries 31 fF of wiring, so the margin is higher. The capacitance from AMP to SENSE reads
3.01 fF at tt, and with 0.09 fF from AMP to G the feedback capacitance is the schematic's 3.1 fF.
