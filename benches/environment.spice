* PAD AND CHOKE
* Pad and ESD capacitance at the pin, and the input choke outside the core. The choke has
* Q 10 at 0.65 GHz from a loss resistor across it (10 times 2 pi 0.65 GHz times L), and 1 ohm
* in series, so that its DC drop under the CG current is that of a real winding.
.subckt lna_pad RFIN VSS rwinding=1 lchoke=24n
cpad RFIN VSS 0.5p
lchoke RFIN winding {lchoke}
rloss RFIN winding {4.08407e10*lchoke}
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

* FIXTURE
* The macro between a 50 ohm source and the mixer input. The source carries a 0.9 GHz tone of
* amplitude emf, zero unless a bench sets it. Noise analyses name it by its path (v.xfix.vs).
.subckt lna_fixture VDD PD TRIM0 TRIM1 TRIM2 TRIM3 OUTP OUTN emf=0 rwinding=1
vs src 0 dc 0 ac 1 sin(0 {emf} 0.9g)
rsrc src rfin 50
xpad rfin 0 lna_pad rwinding={rwinding}
xdut VDD 0 rfin OUTP OUTN PD TRIM0 TRIM1 TRIM2 TRIM3 dunwakelna
xmix OUTP OUTN 0 mixer_load
.ends lna_fixture

* DRIVERS AT A FIXED CODE
* The bits follow the global parameter code, so alterparam code and reset step the trim.
.subckt lna_drivers PD_SRC PD TRIM0 TRIM1 TRIM2 TRIM3
.param b0='code-2*floor(code/2)'
.param b1='floor(code/2)-2*floor(code/4)'
.param b2='floor(code/4)-2*floor(code/8)'
.param b3='floor(code/8)-2*floor(code/16)'
vsoc vsoc 0 {vdd}
vt0 t0_in 0 {vdd*b0}
vt1 t1_in 0 {vdd*b1}
vt2 t2_in 0 {vdd*b2}
vt3 t3_in 0 {vdd*b3}
rpd PD_SRC pd_in 1k
xdrive vsoc 0 pd_in t0_in t1_in t2_in t3_in PD TRIM0 TRIM1 TRIM2 TRIM3 soc_drive
.ends lna_drivers
