comp_pair: two eadc_comp instances on one ramp, edge-time and DC trip offset at VIN = 0.3 V

.include ../spice/eadc_mirror.sp

vdd vdd 0 {vdd}

* one shared bias, 1 uA drawn out of IREF, gain code 7
* After the transient IREF is held at the voltage the current source gave it, because with the
* current source alone every DC point of the mirror falls back to gmin stepping.
iref iref 0 1u
rref iref 0 10g
rhold iref hold 1e15
vhold hold 0 0
vgt_on gt_on 0 {vdd}
vrp irp 0 0.3
vrm irm 0 0.3
xbias vdd 0 iref gt_on gt_on gt_on 0 irp irm pbias eadc_mirror

* both inputs at 0.3 V through their own source impedance
vpin vpin 0 0.3
xrina vpin vina 0 sky130_fd_pr__res_high_po w=1 l=61
cina vina 0 1p
xrinb vpin vinb 0 sky130_fd_pr__res_high_po w=1 l=61
cinb vinb 0 1p

* one ramp at 0.5 V/us for both
vramp ramp 0 pwl(0 0 100n 0 1300n 0.6)

* both at trim code 0
xcompa vdd 0 ramp vina outa pbias 0 0 0 0 0 0 eadc_comp
xcompb vdd 0 ramp vinb outb pbias 0 0 0 0 0 0 eadc_comp
xpulsea vdd 0 outa 0 qa eadc_pulse
xpulseb vdd 0 outb 0 qb eadc_pulse

.option klu

.control
save v(ramp) v(vina) v(vinb) v(outa) v(outb) v(iref)
let half = @vdd[dc] / 2

* edge times
tran 0.2n 1300n
meas tran tcross when v(ramp)=v(vina) cross=1
meas tran tedgea when v(outa)=$&half rise=1
meas tran tedgeb when v(outb)=$&half rise=1
let edge_difference_ns = (tedgea - tedgeb) * 1e9
let edge_offset_mv = edge_difference_ns * 0.5
let delay_a_ns = (tedgea - tcross) * 1e9
let delay_b_ns = (tedgeb - tcross) * 1e9
let delay_difference_ns = delay_a_ns - delay_b_ns
setplot const
let edge_difference_ns = tran1.edge_difference_ns
let edge_offset_mv = tran1.edge_offset_mv
let delay_a_ns = tran1.delay_a_ns
let delay_difference_ns = tran1.delay_difference_ns

* DC trip points, a coarse sweep and then a fine one around each comparator's own trip
let iref_volts = tran1.v(iref)[length(tran1.v(iref)) - 1]
alter vhold dc = iref_volts
alter rhold = 1
alter vramp dc = 0.3
dc vramp 0.275 0.325 0.001
meas dc coarsea when v(outa)=$&half rise=1
meas dc coarseb when v(outb)=$&half rise=1
setplot const
let loa = dc1.coarsea - 0.0012
let hia = dc1.coarsea + 0.0012
let lob = dc1.coarseb - 0.0012
let hib = dc1.coarseb + 0.0012
dc vramp $&loa $&hia 0.00002
meas dc tripa when v(outa)=$&half rise=1
dc vramp $&lob $&hib 0.00002
meas dc tripb when v(outb)=$&half rise=1
setplot const
let trip_offset_a_mv = (dc2.tripa - 0.3) * 1000
let trip_offset_b_mv = (dc3.tripb - 0.3) * 1000
let dc_offset_mv = trip_offset_a_mv - trip_offset_b_mv
print edge_difference_ns edge_offset_mv dc_offset_mv trip_offset_a_mv trip_offset_b_mv delay_a_ns delay_difference_ns
.endc
.end
