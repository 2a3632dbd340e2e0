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
