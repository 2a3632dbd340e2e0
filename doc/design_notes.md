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

## Layout

The core is drawn by `layout/csa.tcl` from a device table and a row table: the kit's Magic
generators draw the transistors and the two large MIMs, C_f and C_inj are drawn by hand, and a
channel router joins the rows on metal 2 to 4. Every figure below is from Magic's extraction
unless a note says otherwise.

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
VGF from 34 to 21 fF and the start-up to 133 us at tt and 138 us at ss. It still misses 100 us.

**Loop bench on an extracted cell.** The loop bench moves C_f to its probe by the schematic's
device name, which an extracted cell does not keep. `benches/csa_loop.sp` measures the whole
capacitance from AMP to SENSE with G and SENSE held, cancels it with a negative copy, and puts a
positive copy behind the probe. On the schematic it gives the loop bench's margin within 0.01 deg.

**Where the drawn core stands.** The core is 72.7 by 144.9 um. At tt the extracted channel gives
7.6 uV/e at SH against 9.3 uV/e on the schematic and an ENC of 77.3 e against 67.4 e, and at
ff_070C_1v98 88.0 e, over the 80 e row. Nearly all of the rise comes from the wiring on G and
SENSE: 25 and 19 fF to ground, of which C_c's bottom plate gives 11 fF and the input device's
gate straps 8 fF, and the 0.4 fF from the two to AMP, which lowers the gain.
