Gate capacitance of the input pair at the drawn offset
Xdut GA GB DA DB S VSS hm_pair
Itail S VSS 100n
Vss VSS 0 0
Vda DA 0 {vdd - 0.15}
Vdb DB 0 {vdd - 0.15}
Vgb GB 0 {vdd - 0.2}
Vga GA 0 {vdd - 0.2 + 0.015}

.control
set numdgt = 6
op
let cgg_a_ff = 1e15 * (@m.xdut.xma1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xma2.msky130_fd_pr__nfet_01v8_lvt[cgg])
let cgg_b_ff = 1e15 * (@m.xdut.xmb1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xmb2.msky130_fd_pr__nfet_01v8_lvt[cgg])
print cgg_a_ff
print cgg_b_ff
.endc
.end
