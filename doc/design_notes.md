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

**C_inj calibration through VINJH read 0.27 fF.** With INJ low, INJN reaches VINJH only through the
slow current-limited return path, so an AC source on VINJH hardly reaches SENSE. The benches now
hold INJ high during the AC run and drive VINJL, which gives 5.12 fF at tt.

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
of peak-time movement, against 1.5% for M_d alone, because M_i's channel rises with SH. This is
still open.

**No headroom for the pfet_01v8 mirror at 1.62 V.** Its V_SG was 1.1 to 1.28 V. The mirror is now
pfet_01v8_lvt, W = 6 um, L = 6 um.

**Trip delayed on a ramp.** A large second-stage PMOS put about 580 fF on the first-stage output, and
the trip point came 2.4 mV late on a ramp. The second-stage device is now W = 2 um, L = 1 um.

**Slow injection edge at the slow corner.** The injecting transmission gate took 134 ns at ss with
VINJL at 0.85 V. Its devices are now a W = 4 um nfet and a W = 4 um, L = 0.35 um pfet_01v8_lvt.

**Slow return at a high VINJH.** At VINJH of 1.45 V the return took 37 us. The benches use 1.2 V.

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
came at 2.06 us. M_d is now seven replica units and M_i four, which gives 1.24, 1.50 and 1.73 us at
ff, tt and ss.

**Return too slow at the slow corner.** The injection switch returned INJN at 0.6 nA into 250 fF,
and at ss the second of two 1620 e injections 36 us apart gave 6.1 mV at SH against 9.7 mV for the
first. The limiters are now L = 5 um, about 2.5 nA, and the return takes 4.6 us at ss.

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

## Layout notes

The shaper's pseudo-resistor strings and their replica have their bodies on VBL, and each bias
filter in the charge amplifier has its n-well on its own line. Each needs an isolated well when the
cells are drawn. The injection switch's load is 73 MIM units of C_inj's 1.45 um geometry, and the
layout must keep them as units so that their ratio to C_inj holds over the cap corners.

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

Every figure comes from the schematic netlists with the cells of commit 7f9c5c8. The block benches,
startup, pulse and replica ran in one `make crossings` on 2026-12-21 (1796 s of wall time, 3507 s of
CPU). The hits_tt bench and the row tpeak_100 were added after it and ran with `signoff sim
crossings/crossings.toml pulse hits_tt -j 2` on 2026-12-22 (309 s of CPU), which gave the same pulse
figures. The block injsw bench and hits_tt ran again on 2026-12-22 with the switch of the section
"Injection switch", one `signoff sim crossings/crossings.toml BENCH --corner C` a crossing, and their
rows in the table come from those runs. A figure in bold misses its limit.

| Figure | Limit | ss_000C_1v98 | ff_070C_1v62 | tt_000C_1v62 | tt_070C_1v62 |
|---|---|---|---|---|---|
| block_csa_loop.pm_deg | at least 55 | 70.2 | 71.0 | 71.0 | 72.2 |
| block_csa_loop.ugf_mhz |  | 15.5 | 14.7 | 14.5 | 14.4 |
| block_csa_startup.settle_us | at most 100 | 65.0 | 73.7 | 70.2 | 79.7 |
| startup.vbl_v | at most 0.85 | 0.839 | 0.723 | 0.773 | 0.778 |
| startup.settle_us | at most 100 | 57.5 | **9999** | 70.1 | **9999** |
| replica.rf_1x_gohm |  | 0.79 | 1.63 | 1.11 | 1.79 |
| replica.rf_ratio | 0.8 to 1.2 | 1.00 | 1.02 | 1.00 | 1.01 |
| replica.rf_ratio_fixed |  | 3.15 | 3.22 | 3.18 | 3.19 |
| replica.isat_pa_1v62 |  | 34.4 | 19.3 | 24.5 | 18.0 |
| replica.isat_pa_1v98 |  | 35.9 | 19.9 | 25.6 | 18.6 |
| replica.gain_uv_per_e |  | 71.3 | 40.6 | 52.8 | 52.4 |
| replica.cf_eff_ff |  | 2.25 | 3.94 | 3.04 | 3.06 |
| block_shaper.peak_mv_100 |  | 1.02 | 1.05 | 1.05 | 1.03 |
| block_shaper.tpeak_us_100 | 0.8 to 2.0 | 0.991 | 1.16 | 1.02 | 1.14 |
| block_shaper.peak_mv_400 |  | 4.09 | 4.18 | 4.18 | 4.10 |
| block_shaper.tpeak_us_400 |  | 1.00 | 1.18 | 1.04 | 1.15 |
| block_shaper.peak_mv_830 |  | 8.54 | 8.69 | 8.69 | 8.52 |
| block_shaper.tpeak_us_830 |  | 1.02 | 1.18 | 0.966 | 1.16 |
| block_shaper.uv_per_e |  | 10.3 | 10.5 | 10.5 | 10.3 |
| block_shaper.peak_mv_1200 |  | 12.1 | 12.4 | 12.4 | 12.1 |
| block_shaper.tpeak_us_1200 |  | 1.07 | 1.24 | 1.10 | 1.21 |
| block_shaper.peak_mv_1620 |  | 16.3 | 16.6 | 16.7 | 16.3 |
| block_shaper.tpeak_us_1620 | 0.8 to 2.0 | 1.08 | 1.26 | 1.11 | 1.23 |
| block_shaper.rep_vds_mv |  | 529 | 215 | 158 | 180 |
| pulse.cinj_ff |  | 2.96 | 6.41 | 5.12 | 5.12 |
| pulse.peak_mv_100 |  | 1.62 | 0.75 | 1.01 | 1.04 |
| pulse.peak_mv_400 |  | 5.79 | 2.92 | 3.50 | 3.71 |
| pulse.peak_mv_830 |  | 12.6 | 6.09 | 7.39 | 7.69 |
| pulse.peak_mv_1200 |  | 18.8 | 8.94 | 10.9 | 11.2 |
| pulse.peak_mv_1620 |  | 26.0 | 12.2 | 15.0 | 15.4 |
| pulse.tpeak_us_100 | 0.8 to 2.0 | **0.684** | 1.33 | 0.831 | 0.957 |
| pulse.tpeak_us_400 |  | 0.89 | 1.47 | 1.12 | 1.28 |
| pulse.tpeak_us_830 |  | 1.09 | 1.56 | 1.24 | 1.40 |
| pulse.tpeak_us_1200 |  | 1.20 | 1.60 | 1.39 | 1.51 |
| pulse.uv_per_e |  | 15.2 | 7.34 | 8.91 | 9.26 |
| pulse.tpeak_spread_pct |  | 47.7 | 22.7 | 44.1 | 40.0 |
| pulse.tpeak_us | 0.8 to 2.0 | 1.31 | 1.72 | 1.49 | 1.59 |
| block_disc.thr_mv_0 |  | -0.744 | -0.559 | -0.695 | -1.11 |
| block_disc.thr_mv_8 |  | 6.75 | 8.80 | 6.73 | 8.24 |
| block_disc.idd_disc_ua |  | 2.05 | 2.09 | 2.06 | 2.09 |
| block_disc.idd_tdac_ua |  | 0.123 | 0.126 | 0.123 | 0.125 |
| block_disc.thr_mv_15 |  | 13.4 | 17.1 | 13.3 | 16.6 |
| block_disc.step_mv | at least 0 | 0.942 | 1.18 | 0.934 | 1.18 |
| block_disc.thr_dc_mv_0 |  | -0.811 | -0.572 | -0.749 | -1.15 |
| block_disc.thr_dc_mv_8 |  | 6.67 | 8.79 | 6.67 | 8.21 |
| block_disc.gain_db | at least 60 | 91.5 | 71.8 | 88.7 | 82.9 |
| block_disc.thr_dc_mv_15 |  | 13.3 | 17.1 | 13.3 | 16.5 |
| block_injsw.zero_kick_mv | -0.5 to 0.5 | 0 | 0 | 0 | 0 |
| block_injsw.kick_mv | -0.5 to 0.5 | 0 | 0 | 0 | 0 |
| block_injsw.ret_us | at most 30 | 0.0041 | 0.0040 | 0.0042 | 0.0041 |
| block_injsw.ret_us_1620 | at most 30 | 0.0041 | 0.0040 | 0.0042 | 0.0042 |
| hits_tt.cinj_ff |  | 4.03 | 6.41 | 5.12 | 5.12 |
| hits_tt.hit_pct | at least 100 | 100 | 100 | 100 | 100 |
| hits_tt.false_pct | at most 0 | 0 | 0 | 0 | 0 |
| hits_tt.train_spread_mv | at most 0.1 | 0.0370 | 0.0264 | 0.0563 | 0.0260 |
| hits_tt.train_830_spread_mv | at most 0.1 | 0.0059 | 0.0689 | 0.0260 | 0.0481 |
| hits_tt.pedestal_e | at most 20 | 1.72 | 3.85 | 1.21 | 3.57 |
| hits_tt.return_us | at most 30 | 0.0042 | 0.0041 | 0.0043 | 0.0043 |

The discriminator bench takes 530 to 720 s a crossing, almost all of it in its three static sweeps.
The other benches take 1 to 3 s (csa loop, csa start-up, injsw), 9 to 12 s (startup), 12 to 18 s
(shaper), 25 to 51 s (pulse), 33 to 44 s (hits_tt) and 130 to 220 s (replica), single-threaded on a
shared machine.

The amplifier loop, the start-up of the bias and the replica at low leakage, and the discriminator
hold at every crossing, with at least 70 deg of margin, start-up within 80 us at 0.2 pA of leakage
and at least 72 dB of gain. The trim DAC steps the threshold up at every code, and the 830 e peak of
the shaper bench lies between the trips at codes 0 and 15. Code 0 trips 0.56 to 1.15 mV below VBL,
as at the locked corners, so DISC is high with no charge at that code.

### What fails

**Start-up at 70 C and 1.62 V (open).** The channel's startup bench ends with AMP and OUT railed at
ff_070C_1v62 and tt_070C_1v62. A 6 ms run of the same deck shows SENSE left at 1.07 and 1.23 V by
the reset, 0.46 and 0.48 V above its operating level, and falling at 37 and 41 mV/ms as the 50 pA
of sensor leakage discharges it. Through C_c that drift pushes more than M_f's I_sat of 18 to 19 pA
into M_f, so AMP stays railed at 1.65 V through the whole run, and at this rate SENSE reaches its
level after about 12 ms. This is the open sensor reset of the startup row at ff_070C_1v98. A reset
that leaves SENSE at its operating level would mend it. The block start-up bench carries a fixed
0.2 pA and settles in 65 to 80 us.

**Small pulses peak early at ss_000C_1v98 (open).** The channel's 100 e pulse peaks at 0.68 us,
under the 0.8 us limit, while 1620 e peaks at 1.31 us. At this crossing I_sat rises to 35.9 pA, so
M_f's resistance falls to 0.79 GOhm, and the low cap corner takes C_f to 2.25 fF. The amplifier's
decay R_f C_f is then 1.8 us, against 3.4 to 6.4 us at the other crossings, and the CR-RC shaper has
no pole-zero cancellation, so a fast decay pulls the small-signal peak early. Large pulses still
decay at I_sat / C_f and peak late, which is why the peak time moves by 48%. With its stand-in decay
set to 1.8 us and its bias to the 285 nA that the bias cell gives here, the shaper bench's 100 e
peak moves from 0.99 to 0.75 us. A decay R_f C_f that holds over the corners, or a pole-zero
cancellation in the shaper, would mend it. A longer shaping time alone has little room, since
1620 e peaks at 1.73 us at ss_000C_1v62.

**C_inj read low by the pulse bench at ss_000C_1v98.** The pulse bench's AC calibration gives
2.96 fF where hits_tt and replica give 4.03 fF at the same crossing. The operating points agree
within 0.1 mV, but the injection's AC response changes by 36% with the tolerance. With the
`reltol=3e-4` that hits_tt sets, the pulse bench reads 4.03 fF and its 100 e pulse peaks at 0.645 us,
so the miss above stands. Its injections at this crossing are 36% larger than their labels.
