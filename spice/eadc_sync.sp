* eadc_sync: window synchroniser, two rising-edge flops with lvt latches and an asynchronous clear

* One latch, transparent while HOLD is low
* The state loop is the NOR (state_n to Y) and the clocked inverter back (Y to state_n). Its
* devices are lvt, because at ss, -40 C and 1.62 V the kit's hvt PMOS sits near threshold at the
* balance point, where the kit's latches regenerate with a tau of 2 to 4 ns. Clock and clear
* switches sit away from the storage nodes or at their least width, so the two nodes carry
* little more than the loop's own gates.
.subckt eadc_sync_latch VDD VSS D HOLD HOLD_N CLEAR Y

* Input, a clocked inverter
xinp input_p D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ shortest lvt PMOS, twice the NMOS width for a mid-supply balance point
xinpc state_n HOLD input_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ switch at full gate drive, least width for the clock load
xinnc state_n HOLD_N input_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ switch, least width
xinn input_n D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ lvt, least width and length

* Forward NOR, CLEAR forces Y low in either phase
xclp clear_p CLEAR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ switch on the supply side, off the storage node
xfwp Y state_n clear_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ regenerating pair, as the input
xfwn Y state_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ regenerating pair
xcln Y CLEAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ switch, least drain on Y

* Feedback, a clocked inverter on while HOLD is high
xfbp feedback_p Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ regenerating pair
xfbpc state_n HOLD_N feedback_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ switch, its full gate drive costs the loop about a fifth of its gm
xfbnc state_n HOLD feedback_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ switch
xfbn feedback_n Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ regenerating pair

* estimated wire loads
cwstate state_n VSS 1f
cwy Y VSS 1f
.ends eadc_sync_latch

.subckt eadc_sync VDD VSS CK D CLEAR Q

* Clock phases
* Both are made here, so the clock wiring stays inside the cell. ck_hold is high while CK is.
xck1p ck_open CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ switch size, the phases drive only switch gates
xck1n ck_open CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ switch size
xck2p ck_hold ck_open VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ switch size
xck2n ck_hold ck_open VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ switch size

* First flop
xmaster0 VDD VSS D ck_hold ck_open CLEAR master0 eadc_sync_latch
xslave0 VDD VSS master0 ck_open ck_hold CLEAR slave0 eadc_sync_latch

* Output of the first flop
* The first inverter has the latch input's sizes, so the slave sees the load that the master does.
xout0ap out0_n slave0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ as the latch input
xout0an out0_n slave0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ as the latch input
xout0bp sync0 out0_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ switch size, drives one latch input
xout0bn sync0 out0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ switch size

* Second flop
xmaster1 VDD VSS sync0 ck_hold ck_open CLEAR master1 eadc_sync_latch
xslave1 VDD VSS master1 ck_open ck_hold CLEAR slave1 eadc_sync_latch

* Output to the window gate
xout1ap out1_n slave1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ as the latch input
xout1an out1_n slave1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ as the latch input
xout1bp Q out1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ switch size, the gate's GATE pin and the strap
xout1bn Q out1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ switch size

* estimated wire loads
cwopen ck_open VSS 2f
cwhold ck_hold VSS 2f
cwsync0 sync0 VSS 1f
.ends eadc_sync
