* PAD AND CHOKE
* Pad and ESD capacitance at the pin, and the input choke outside the core. The choke has
* Q 10 at 0.65 GHz from a loss resistor across it, and 1 ohm in series, so that its DC drop
* under the CG current is that of a real winding.
.subckt lna_pad RFIN VSS rwinding=1
cpad RFIN VSS 0.5p
lchoke RFIN winding 38n
rloss RFIN winding 1552
rwinding winding VSS {rwinding}
.ends lna_pad

* MIXER INPUT
* The resistor is noiseless because its noise belongs to the mixer.
.subckt mixer_load OUTP OUTN VSS
cinp OUTP VSS 100f
cinn OUTN VSS 100f
rin OUTP OUTN 2k noisy=0
.ends mixer_load

* SOC DRIVERS
* PD and TRIM come from buf_2 cells in the SoC's 1.8 V domain.
.subckt soc_drive VSOC VSS PD_IN T0_IN T1_IN T2_IN T3_IN PD TRIM0 TRIM1 TRIM2 TRIM3
xpd PD_IN VSS VSS VSOC VSOC PD sky130_fd_sc_hd__buf_2
xt0 T0_IN VSS VSS VSOC VSOC TRIM0 sky130_fd_sc_hd__buf_2
xt1 T1_IN VSS VSS VSOC VSOC TRIM1 sky130_fd_sc_hd__buf_2
xt2 T2_IN VSS VSS VSOC VSOC TRIM2 sky130_fd_sc_hd__buf_2
xt3 T3_IN VSS VSS VSOC VSOC TRIM3 sky130_fd_sc_hd__buf_2
cwpd PD VSS 20f
cwt0 TRIM0 VSS 20f
cwt1 TRIM1 VSS 20f
cwt2 TRIM2 VSS 20f
cwt3 TRIM3 VSS 20f
.ends soc_drive
