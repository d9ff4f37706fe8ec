Clamp level of the switched cells, from the clamp bias
* Xbias sets VCLAMP from a replica of the main switch. It is fed as in the
* stretcher: 12.5 nA into VCLAMP, as from a unit of the PMOS bias, and CB
* from a diode of the comparator's tail unit (nfet_01v8_lvt, W = 2 um,
* L = 4 um) at 12.5 nA, which the four units of CB copy to 50 nA. Every
* cell carries I_f = 50 nA.
* Xrest has its capacitor node on its sink node, as after a long T_f, when
* V_f rests at the clamp level and the clamp carries all of I_f.
* Xnormal holds its capacitor node at VDD - 0.4 V, the lowest node voltage
* of normal operation, with EN high, and takes VDD from VDD_NORMAL. Xoff is
* the same with its clamp's gate on VSS. The difference of their supply
* currents is what the clamp takes from I_f in normal operation; Xoff's own
* current is the dump switch's leakage and the junctions'.

Xbias VCLAMP CB VDD VSS hm_clamp_bias
Xrest SINK_REST SINK_REST VDD VSS VCLAMP VDD VSS hm_switch
Xnormal CAP_NORMAL SINK_NORMAL VDD VSS VCLAMP VDD_NORMAL VSS hm_switch
Xoff CAP_NORMAL SINK_OFF VDD VSS VSS VDD_OFF VSS hm_switch
XCB CB CB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Vdd VDD 0 {vdd}
Vdd_normal VDD_NORMAL 0 {vdd}
Vdd_off VDD_OFF 0 {vdd}
Vss VSS 0 0
Vcap CAP_NORMAL 0 {vdd - 0.4}
Ivclamp VDD VCLAMP 12.5n
Icb VDD CB 12.5n
Irest SINK_REST 0 50n
Inormal SINK_NORMAL 0 50n
Ioff SINK_OFF 0 50n

.options gmin=1e-15

.control
set numdgt = 6
op
let clamp_level_v = v(SINK_REST)
let drain_v = v(SINK_NORMAL)
let clamp_margin_v = drain_v - clamp_level_v
let clamp_share_pct = 100 * (i(Vdd_off) - i(Vdd_normal)) / 50n
let dump_share_pct = -100 * i(Vdd_off) / 50n
let vclamp_v = v(VCLAMP)
print clamp_level_v drain_v clamp_margin_v clamp_share_pct dump_share_pct vclamp_v
.endc
.end
