* tulip-pixel channel

.subckt tulip_pixel VDD VSS SENSE VINJH VINJL INJ RST T3 T2 T1 T0 DISC

* bias and charge amplifier
xbias VDD VSS VBL VBN VBP VPI VNK VCP VCN VPF bias
xcsa VDD VSS SENSE OUT INJN RSTI RSTB VPI VNK VCP VCN VPF csa

* shaper, trim and discriminator
xshaper VDD VSS OUT SH VBL VBN VBP VPF shaper
xtdac VDD VSS T3I T2I T1I T0I T3B T2B T1B T0B IOP ION VBN VBP tdac
xdisc VDD VSS SH VBL IOP ION VBN VBP DISCI disc

* injection switch
xinjsw VDD VSS INJI INJB VINJH VINJL INJN injsw

* logic inputs, buffered and complemented
xinj1 INJ VSS VSS VDD VDD INJB sky130_fd_sc_hd__inv_1
xinj2 INJB VSS VSS VDD VDD INJI sky130_fd_sc_hd__inv_1
xrst1 RST VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_1
xrst2 RSTB VSS VSS VDD VDD RSTI sky130_fd_sc_hd__inv_1
xtrim3a T3 VSS VSS VDD VDD T3B sky130_fd_sc_hd__inv_1
xtrim3b T3B VSS VSS VDD VDD T3I sky130_fd_sc_hd__inv_1
xtrim2a T2 VSS VSS VDD VDD T2B sky130_fd_sc_hd__inv_1
xtrim2b T2B VSS VSS VDD VDD T2I sky130_fd_sc_hd__inv_1
xtrim1a T1 VSS VSS VDD VDD T1B sky130_fd_sc_hd__inv_1
xtrim1b T1B VSS VSS VDD VDD T1I sky130_fd_sc_hd__inv_1
xtrim0a T0 VSS VSS VDD VDD T0B sky130_fd_sc_hd__inv_1
xtrim0b T0B VSS VSS VDD VDD T0I sky130_fd_sc_hd__inv_1

* discriminator output
xdisc1 DISCI VSS VSS VDD VDD DISCB sky130_fd_sc_hd__inv_1
xdisc2 DISCB VSS VSS VDD VDD DISC sky130_fd_sc_hd__inv_2
.ends tulip_pixel
