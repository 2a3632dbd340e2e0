# tulip-pixel

tulip-pixel is a self-calibrating charge-sensing pixel channel in SKY130 for monolithic X-ray
imaging chips. It detects a 5.9 keV Fe-55 photon (1620 electrons) against an 830-electron threshold,
from a supply of 1.62 to 1.98 V and at 0 to 70 C. The sensor is a deep n-well diode of about 220 fF.
A folded-cascode charge amplifier with a replica-biased saturating feedback transistor feeds an
NMOS-only passive CR-RC shaper and a two-stage discriminator. A 4-bit current-steering DAC trims
each channel's threshold, and the SystemVerilog controller `tulip_cal` sets the trim code at power-up
by a binary search with on-chip test injections.

```
 VINJH VINJL INJ                          TRIM[3:0]
   |    |     |                               |
 [injsw]--INJN--+ C_inj                    [tdac]--IOP/ION--+
                |                                           |
 SENSE ---------+--C_c--G--[csa]--OUT--[shaper]--SH------[disc]--DISC--> tulip_cal
 (220 fF,       +---C_f---AMP              VBL-------------^               |
  leakage)      M_f with replica bias, reset (RST)                        | TRIM, INJ, RST
                [bias]: beta-multiplier reference, mirrors, baseline VBL
```

## Results

Every figure below was made by one `.ci/run` on a clean clone of commit ecfcb79 on 2026-12-22
(23 min 14 s of wall time on 8 cores). Its `signoff run signoff/tulip_pixel.toml` ran every
bench at the three locked corners on the channel with csa extracted from its layout
(`layout/csa.tcl`) and the other cells from their schematics, and ended `SIGNOFF OPEN`: each
failing row is listed in `signoff/pending`. `signoff run signoff/csa.toml` on the drawn core ended
`SIGNOFF PASS` (DRC, LVS and the loop bench on the extraction). Rows over mismatch give the range of
their samples, and "Worst at" names the sample or the 60 C run where it applies. ENC is an estimate
from .noise.

| Row | Limit | tt_027C_1v80 | ss_000C_1v62 | ff_070C_1v98 | Worst at | Source | Status |
|---|---|---|---|---|---|---|---|
| hits_tt_1620, 1620 e injections that fire at mid code | at least 100% | 100 |  |  | tt_027C_1v80 | extracted csa | met |
| hits_tt_zero, zero-charge injections that fire at mid code | at most 0% | 0 |  |  | tt_027C_1v80 | extracted csa | met |
| hits_cal_1620, 1620 e with the code that the controller found | at least 100% | 100 | 100 | 100 | tt_027C_1v80 | extracted csa | met |
| hits_cal_zero, zero charge with the code that the controller found | at most 0% | 0 | 0 | 0 | tt_027C_1v80 | extracted csa | met |
| enc, ENC with the 220 fF sensor (estimate from .noise) | at most 80 e | 55.6 | 56.3 | 79.1 | ff_070C_1v98 | extracted csa | met |
| tpeak, peaking time at 1620 e | 0.8 to 2.0 us | 1.26 | 1.63 | 0.973 | ff_070C_1v98 | extracted csa | met |
| pm, loop phase margin with the 220 fF sensor | at least 55 deg | 78.0 | 88.0 | 79.3 | tt_027C_1v80 | extracted csa | met |
| startup, supply ramp to settled VGF, G, AMP and OUT | at most 100 us | 64.4 | 61.3 | 9999 | ff_070C_1v98 | extracted csa | open, in signoff/pending |
| power, idle supply power | at most 36 uW | 24.2 |  |  | tt_027C_1v80 | extracted csa | met |
| enc_stretch, ENC (stretch) | at most 60 e | 55.6 | 56.3 | 79.1 | ff_070C_1v98 | extracted csa | stretch, missed |
| replica_rf, M_f resistance at twice the input current, against nominal | 0.8 to 1.2 | 1.01 | 1.00 | 1.02 | ff_070C_1v98 | extracted csa | met |
| hits_cal_above, 830 e plus one trim step fires | at least 100% | 100 | 100 | 100 | tt_027C_1v80 | extracted csa | met |
| hits_cal_below, 830 e less two trim steps stays quiet | at most 0% | 0 | 0 | 0 | tt_027C_1v80 | extracted csa | met |
| hits_cal_60c_1620, 1620 e with the found code, 60 C | at least 100% | 100 |  |  | tt_027C_1v80 temp=60 | extracted csa | met |
| hits_cal_60c_zero, zero charge with the found code, 60 C | at most 0% | 0 |  |  | tt_027C_1v80 temp=60 | extracted csa | met |
| hits_cal_60c_above, one step above, 60 C | at least 100% | 100 |  |  | tt_027C_1v80 temp=60 | extracted csa | met |
| hits_cal_60c_below, two steps below, 60 C | at most 0% | 0 |  |  | tt_027C_1v80 temp=60 | extracted csa | met |
| hits_cal_mm_1620, 1620 e with the found code, 10 mismatch samples a corner | at least 100% | 100 | 100 | 100 | tt_027C_1v80 sample 1 | extracted csa | met |
| hits_cal_mm_zero, zero charge, 10 mismatch samples a corner | at most 0% | 0 | 0 | 0 | tt_027C_1v80 sample 1 | extracted csa | met |
| hits_cal_mm_above, one step above, 10 mismatch samples a corner | at least 100% | 100 | 100 | 100 | tt_027C_1v80 sample 1 | extracted csa | met |
| hits_cal_mm_below, two steps below, 10 mismatch samples a corner | at most 0% | 0 | 0 | 0 | tt_027C_1v80 sample 1 | extracted csa | met |
| train, spread of four 1620 e SH peaks | at most 0.1 mV | 0.0701 | 0.0717 | 0.0783 | ff_070C_1v98 | extracted csa | met |
| train_830, spread of four 830 e SH peaks | at most 0.1 mV | 0.0442 | 0.0492 | 0.0855 | ff_070C_1v98 | extracted csa | met |
| pedestal_e, SH move after a zero-charge injection | at most 20 e | 0.64 | 0.606 | 0.688 | ff_070C_1v98 | extracted csa | met |
| return_us, INJN back within 0.1 mV after INJ falls | at most 30 us | 0.0043 | 0.00472 | 0.004 | ss_000C_1v62 | extracted csa | met |
| tpeak_linear, peak time movement from 100 e to 1620 e | at most 10% | 2.90 | 5.40 | 5.52 | ff_070C_1v98 | extracted csa | met |
| supply_e_per_mv, supply rejection, 10 kHz to 10 MHz | at most 10 e/mV | 3.15 | 8.24 | 4.11 | ss_000C_1v62 | extracted csa | met |
| supply_steps, 20 mV supply steps that fire | at most 0% | 0 | 0 | 0 | tt_027C_1v80 | extracted csa | met |
| vbl, baseline level VBL | at most 0.85 V | 0.777 | 0.797 | 0.765 | ss_000C_1v62 | extracted csa | met |
| trim_low, threshold at code 0, 30 mismatch samples a corner | at most 830 e | 174 to 581 | 125 to 596 | 274 to 641 | ff_070C_1v98 sample 27 | extracted csa | met |
| trim_high, threshold at code 15, 30 mismatch samples a corner | at least 830 e | 1037 to 1691 | 944 to 1638 | 1228 to 1858 | ss_000C_1v62 sample 23 | extracted csa | met |
| trim_step, trim step, 30 mismatch samples a corner | at most 100 e | 52.7 to 80.8 | 48.6 to 78.3 | 59.6 to 87.6 | ff_070C_1v98 sample 15 | extracted csa | met |
| trim_spread, sigma of the code-8 threshold, 30 samples (stretch) | at most 150 e | 118 | 136 | 110 | ss_000C_1v62, sigma of 30 samples | extracted csa | stretch, met |
| disp_after, dispersion after trim | at most 50 e | | | | | model | not built, in signoff/pending |
| agree, model against transistors | at most 40 e | | | | | model | not built, in signoff/pending |
| ctrl_bench, ctrl_bench_cases, ctrl_reset, controller benches |  | | | | | logic | not built, in signoff/pending |
| ctrl_route, ctrl_setup, ctrl_hold, controller flow |  | | | | | logic | not built, in signoff/pending |
| disp_before, dispersion before trim (stretch) | at most 150 e | | | | | model | not built, in signoff/pending |

With one injection a step (reps = 0), a whole calibration takes 2 + 2048 + SETTLE + 4 x 1441
cycles of 40 MHz: 2 104 966 cycles (52.6 ms) with the default SETTLE of 2**21, which `hits_cal` and
the co-simulation run, and 8838 with the SETTLE of 1024 of the Icarus bench. With 32 injections a
step (reps = 5) it takes 2 273 730 cycles (56.8 ms).

## Getting started

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice with XSPICE and its Icarus
co-simulation shim, xschem, Icarus Verilog and the `signoff` command. `signoff` is the project's
sign-off tool. It judges the benches against the locked limits, and its last line is the verdict:
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the open list
`signoff/pending`.

```
make hits     # the main job at typical: 1620 e and zero-charge injections at mid code, printing what fired
make check    # what CI runs: the project's tests, then signoff run on signoff/tulip_pixel.toml
```

`make sim BENCH=pulse CORNER=ss_000C_1v62` runs one bench at one corner while you design.
`make netlist` writes the leaf cells from xschem to `build/netlist/`.

## Channel

The channel netlist is `netlist/tulip_pixel.spice`. Its leaf cells are xschem schematics in
`xschem/`, one cell a file.

| Port | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for the analog cells and the logic boundary |
| SENSE | inout | about 0.7 to 1.1 V | sensor cathode, AC-coupled to the amplifier, biased from the quiet level VSQ |
| VINJH, VINJL | in | VINJH 1.2 V, VINJL below it by the step | test-pulse levels, driven through a source impedance; near 0.3 V the injection fails at the slow corner (see below) |
| INJ | in | logic | a rising edge injects a charge of C_inj x (VINJH - VINJL) in electrons into SENSE |
| RST | in | logic | high ties AMP to G and SENSE to VSQ |
| T3 to T0 | in | logic | trim code, a higher code raises the threshold |
| DISC | out | logic | high while the shaped pulse is above threshold |

Every bench runs the levels of the port table. The `injsw` switches are low-Vt PMOS devices with
their bulk at VDD and their gates driven to 0 V, so near 0.3 V they have almost no gate drive: there
the injection falls far short of its charge at the slow corner, and a slow die calibrates to code 0.

C_inj is a MIM capacitor of 1.45 x 1.45 um in `csa`. The bench `pulse` measures it against a sensor
pulse at 1 MHz and prints 5.37 fF at tt_027C_1v80, 6.65 fF at ss_000C_1v62 and 4.28 fF at
ff_070C_1v98 (CI run of de2b6f0, extracted csa, other cells schematic). It follows the MIM
capacitor's process corner, so it differs from die to die. A fixed step scales the threshold with
C_inj: for a threshold of 830 sensor electrons, set VINJH - VINJL = 830 x 1.602e-19 C / C_inj from
the die's own C_inj, measured for example against the Fe-55 line. The benches do the same at each
corner: `pulse`, `hits_tt` and `mismatch` measure C_inj against a sensor pulse, `hits_cal` on a copy
of the capacitor, and each sets the step from it.

| Cell | Function |
|---|---|
| `csa` | folded-cascode charge amplifier with a low-Vt input device, C_c, C_f, C_inj, M_f with its replica bias, reset switches, sensor bias diode on VSQ, filtered bias lines, output follower; drawn in `layout/csa.tcl` |
| `bias` | beta-multiplier reference with start-up, the amplifier's bias lines, VBN and VBP units of 250 nA, baseline VBL |
| `shaper` | C_d, pseudo-resistor strings M_d and M_i with replica gates, C_i, and a pole-zero cancellation by M_pz, a scaled copy of M_f across C_d |
| `tdac` | 15 unit current sinks in groups of 1, 2, 4 and 8, each group steered to IOP or ION |
| `disc` | current-mirror first stage with cascodes, common-source second stage, output inverter |
| `injsw` | two low-Vt PMOS switches: INJ high ties INJN to VINJL, INJ low returns it to VINJH |

## Controller

`rtl/tulip_cal.sv` holds RST for 2048 cycles after reset release, waits SETTLE cycles, then runs a
binary search from bit 3 down to bit 0. Each step sets the bit, waits 80 cycles and runs 2^reps
injections of 160 cycles each with a 1200-cycle return. A bit stays set when 2 x hits >= 2^reps.

| Port | Direction | Width | Notes |
|---|---|---|---|
| clk | in | 1 | 40 MHz |
| rst_n | in | 1 | asynchronous assert, synchronous release |
| reps | in | 3 | log2 of injections a step: 0 for transistors, 5 for the model and silicon |
| disc | in | 1 | asynchronous, sets the hit flag on its rising edge |
| trim | out | 4 | the code |
| inj | out | 1 | test injection |
| rst | out | 1 | channel reset |
| done | out | 1 | calibration finished |

| Parameter | Default | Notes |
|---|---|---|
| HOLD | 2048 | cycles of RST after reset release |
| SETTLE | 2**21 | cycles from RST falling to the first search step, 52 ms at 40 MHz; between about 45 and 60 C the sensor node is still settling when it ends (see below) |
| SETUP_WAIT, READ_WAIT, RETURN_WAIT | 80, 160, 1200 | cycles of each injection step |

RST pulls SENSE up to VSQ, and after RST falls the sensor's own leakage must bring it down to the
level at which the bias diode carries that leakage. While it does, C_c passes most of the leakage
into M_f and AMP sits off its operating point. The default SETTLE of 52 ms does not cover this slew
at every temperature. Between about 45 and 60 C the leakage is still small, and SENSE is still
settling when the search begins, so an injection peaks higher than it does once SENSE has settled,
and the threshold found there is lower once the sensor has settled. At 70 C the larger leakage
settles SENSE within the wait. Below about 45 C no run of the present circuit has measured what is
left at the first search injection. The 60 C rows of `hits_cal` test the found code at once, while
SENSE is still moving, so they check the main job at 60 C but cannot show this shift, and no bench
measures it. The co-simulation wrapper and `hits_cal` run the default SETTLE.

## Verification

Every bench is a plain ngspice deck in `benches/` that includes the channel and
`benches/fixture.spice` (sensor, leakage, test-pulse levels, DISC load), and most include
`benches/steady.spice` (supply and logic inputs at mid code). The sensor's leakage is a diode of
0.2 pA at 27 C that reaches 50 pA at 70 C, so the hot corner carries the worst leakage that the
channel must take. `signoff run` runs them at the three locked corners, `hits_cal` also at 60 C and
on 10 fixed-seed mismatch samples, and `mismatch` on 30 samples at each corner.

| Bench | What it runs |
|---|---|
| loop | loop gain of the amplifier with the 220 fF sensor, phase margin |
| startup | supply ramp and reset release, time until VGF, G, AMP and OUT stay settled |
| noise | .noise at SH, ENC with the sensor pulse's gain |
| pulse | injections of 100 to 1620 e, peak and peak time at SH |
| power | idle supply current from a transient |
| hits_tt | 1620 e, 830 e and zero-charge injections at mid code, train spread, pedestal, return of INJN |
| hits_cal | `tulip_cal` in Icarus through d_cosim, power-up calibration, then 1620 e, zero, 900 e and 690 e |
| replica | M_f's resistance with twice the input device current |
| supply | AC gain from VDD to SH - VBL, and 20 mV supply steps with zero charge |
| mismatch | threshold at codes 0, 8 and 15 by a charge search with isolated injections |

The charge amplifier core is drawn by `layout/csa.tcl` in Magic, and `signoff/csa.toml` checks its
DRC and LVS and runs its benches on the extracted netlist. The channel's configuration
`signoff/tulip_pixel.toml` uses that extraction for csa and the schematics for the other cells.
Planted faults (`tests/cases/*.patch`) are applied by signoff to a copy and must be caught: a short
peak window in pulse, a reset held through the start-up bench, a late return phase in injsw and a
wrong C_f in the layout. The one that cannot be caught yet is listed in `signoff/pending`.

`make crossings` runs each block's shortest bench at corners that cross process, supply and
temperature with the passives' own corners (`crossings/crossings.toml`). It takes longer than CI
allows and runs outside it; its open rows are listed in `signoff/pending`. The block benches in
`benches/blocks/` are for design work and are not run by CI. `tests/run` holds the project's own
tests (the controller's Icarus bench and the co-simulation harness). `doc/design_review.rst` and
`doc/design_notes.md` keep the review of the plan and the failures met while designing.

The run time of each bench comes from the same CI run, in which each ngspice ran on one thread and
eight ran at once. It is the wall time of each run summed over its runs, so it is close to the CPU
time:

| Bench | Runs | Seconds in all | Longest run (s) |
|---|---|---|---|
| loop | 3 | 32 | 14 |
| startup | 3 | 68 | 25 |
| noise | 3 | 55 | 24 |
| pulse | 3 | 188 | 79 |
| power | 1 | 5 | 5 |
| hits_tt | 3 | 268 | 94 |
| hits_cal | 34 | 2792 | 104 |
| replica | 3 | 595 | 218 |
| supply | 3 | 100 | 40 |
| mismatch | 90 | 5294 | 80 |

`hits_cal` co-simulates the whole 52.6 ms calibration. A 5 us sine on a node of its own keeps its
steps under 1 us while the channel is busy, and in the quiet part of the settle wait the steps grow
to 10 us (see "Larger steps in the settle wait of hits_cal" in `doc/design_notes.md`).
