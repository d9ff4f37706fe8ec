Input pair offset at three common modes
* GA is swept past GB until the drain currents cross. A sweep that does not
* bracket the crossing ends the run with exit code 1 and no figure.

Xdut GA GB DA DB S VSS hm_pair
Itail S VSS 100n
Vss VSS 0 0
Vda DA 0 {vdd - 0.15}
Vdb DB 0 {vdd - 0.15}
Vgb GB 0 {vdd - 0.2}
Vga GA 0 {vdd - 0.2}

.control
set numdgt = 8

* read the supply back from the drain sources
op
let supply = v(DA) + 0.15
set supply = $&supply
destroy all

* sweep GA 100 mV either side of GB at each common mode
foreach depth 0.45 0.2 0.025
    let common = $supply - $depth
    let start = common - 0.1
    let stop = common + 0.1
    set common = $&common
    set start = $&start
    set stop = $&stop
    alter Vgb dc = $common
    dc Vga $start $stop 0.5m
    let gap = i(Vda) - i(Vdb)
    let last = length(gap) - 1
    if gap[0] * gap[last] >= 0
        echo pair.sp: the drain currents do not cross at VDD - $depth V
        quit 1
    end
    meas dc crossing when i(Vda)=i(Vdb)
    let offset_mv = 1000 * (crossing - $common)
    print offset_mv
    if $depth = 0.2
        let offset_mid_mv = offset_mv
        print offset_mid_mv
    end
    destroy all
end
.endc
.end
