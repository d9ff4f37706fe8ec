Comparator headroom over the common-mode range
* Inner nodes at equal inputs: the tail sink's drain S, the input device's
* drain-source voltage on the V_f side, and the drop across the folding
* source from VDD to XA.

Xdut INP INN CMP IBIAS VDD VSS hm_comparator
Ibias 0 IBIAS 12.5n
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vp INP 0 {vdd - 0.2}
Vn INN 0 {vdd - 0.2}

.control
set numdgt = 6
op
let supply = v(VDD)
set supply = $&supply
foreach depth 0.45 0.2 0.025
    let common = $supply - $depth
    set common = $&common
    alter Vp dc = $common
    alter Vn dc = $common
    op
    let tail_v = v(xdut.s)
    let pair_vds_v = v(xdut.xa) - v(xdut.s)
    let fold_vsd_v = v(VDD) - v(xdut.xa)
    echo "common mode VDD - $depth V"
    print tail_v pair_vds_v fold_vsd_v
end
.endc
.end
