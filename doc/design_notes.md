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
first. The limiters are now L = 5 um, about 2.5 nA, and the return takes 4.6 us at ss. The current
into SENSE during the return is still under 0.1 pA, far below I_sat.

## Trim range and mismatch

The `mismatch` bench finds the threshold at codes 0, 8 and 15 of each of 30 fixed-seed mismatch
samples by a charge search with isolated injections, in real electrons from the sample's own C_inj.

**Trim DAC off centre.** The threshold sink was 100 nA from VBN in the discriminator, and the 15
units were 6.9 nA each from VBP. Code 0 put the threshold below zero charge at tt and ff, so DISC
stayed high, and the step was 105 to 120 e. The two sources also scaled differently over the
corners, so mid code read 1004 e at ss against 780 e at ff. The threshold sink is now in `tdac` as
ten and a half copies of the unit reference diode, so it follows the units. The reference is four
VBP units in series (62.5 nA) into seven diodes, which gives units of about 3.0 nA. Without
mismatch, mid code reads 833 e at tt. Over the 30 samples it averages 840, 906 and 828 e at tt, ss
and ff, the step averages 50, 53 and 48 e, and codes 0 and 15 stay between 165 and 705 e and
between 987 and 1577 e.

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

## Layout notes

The shaper's pseudo-resistor strings and their replica have their bodies on VBL, the injection
switch's PMOS limiter has its n-well on VINJH, and each bias filter in the charge amplifier has its
n-well on its own line. Each needs an isolated well when the cells are drawn.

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
