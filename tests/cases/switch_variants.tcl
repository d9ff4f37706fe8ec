# Write the switched cell stand-ins that the bench tests simulate

set here [file dirname [info script]]

# Ideal switches, a little capacitance on SINK, and the lines of one variant
proc variant {name lines {main "Smain CAP SINK EN VSS ideal"}} {
    global here
    set text [list "* Switched cell stand-in $name, written by switch_variants.tcl" \
        ".subckt hm_switch CAP SINK EN EN_B VCLAMP VDD VSS" \
        $main \
        "Sdump VDD SINK EN_B VSS ideal" \
        "Csink SINK VSS 10f" \
        {*}$lines \
        ".model ideal sw vt=0.6 vh=0.01 ron=1k roff=1e18" \
        ".ends"]
    set handle [open [file join $here switch_$name.spice] w]
    puts $handle [join $text \n]
    close $handle
}

# Injection through a capacitor from the gate, so each opening moves the
# 1 pF node by VDD C / (1 pF + C)
variant ideal {}
variant cap1f {"Cinject EN CAP 1f"}

# Injection that grows with the node's distance from VDD: the capacitor's far
# end swings by v(EN) (a + b (VDD - v(CAP))), so the spread over the 0.39 V
# between the first and the last opening is 1.2 V x 1 fF / 1.001 pF x b x 0.39 V
foreach {name a b} {
    spread_past_last 0 4.49
    spread_inside_last 0 4.06
    spread_past_first 2 -4.49
    spread_inside_first 2 -4.06
} {
    variant $name [list \
        "Bswing SWING VSS v = v(EN) * ($a + $b * (v(VDD) - v(CAP)))" \
        "Cinject SWING CAP 1f"]
}

# Leakage through a resistor: to VSS it is largest at VDD, to VDD it is
# largest at VDD - 0.4 V (1.2 V / 235.3 G = 5.1 pA, 0.4 V / 78.43 G = 5.1 pA)
variant leak_past_high {"Rleak CAP VSS 235.3G"}
variant leak_inside_high {"Rleak CAP VSS 244.9G"}
variant leak_past_low {"Rleak CAP VDD 78.43G"}
variant leak_inside_low {"Rleak CAP VDD 81.63G"}

# A clamp that conducts 1 uA/V once SINK is 0.45 V below VCLAMP, so it
# carries the sink's 50 nA with SINK at VCLAMP - 0.5 V
variant clamp {"Bclamp VDD SINK i = 1u * max(v(VCLAMP) - 0.45 - v(SINK), 0)"}

# Broken stand-ins: a switch that never opens, one that never closes, and a
# device with no model
variant stuck {"Rstuck CAP SINK 1k"}
variant open {} "Smain CAP SINK VSS VSS ideal"
variant nomodel {"Xextra CAP EN SINK VSS nokit_nfet w=1 l=1"}

# A netlist cut off in the middle of a line
set handle [open [file join $here switch_garbled.spice] w]
puts $handle [join {
    "* Switched cell stand-in garbled, written by switch_variants.tcl"
    ".subckt hm_switch CAP SINK EN EN_B VCLAMP VDD VSS"
    "Smain CAP SINK EN VSS ideal"
    "Sdump VDD SINK EN_B"
} \n]
close $handle
