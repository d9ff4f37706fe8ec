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

# Write a clamp bench stand-in: the ideal cell with a clamp and a constant
# leak from VDD into SINK, and a bias that turns the bench's 12.5 nA into
# VCLAMP through a resistor. The clamp draws its tail while its gate is up,
# and 1 uA/V more once SINK is 0.45 V below VCLAMP.
proc clamp_variant {name ohms tail leak {bias 1}} {
    global here
    set text [list "* Clamp stand-in $name, written by switch_variants.tcl" \
        ".subckt hm_switch CAP SINK EN EN_B VCLAMP VDD VSS" \
        "Smain CAP SINK EN VSS ideal" \
        "Sdump VDD SINK EN_B VSS ideal" \
        "Csink SINK VSS 10f" \
        "Ileak VDD SINK $leak" \
        "Bclamp VDD SINK i = $tail * min(max(v(VCLAMP) / 0.1, 0), 1) + 1u * max(v(VCLAMP) - 0.45 - v(SINK), 0)" \
        ".model ideal sw vt=0.6 vh=0.01 ron=1k roff=1e18" \
        ".ends"]
    if {$bias} {
        lappend text ".subckt hm_clamp_bias VCLAMP CB VDD VSS" "Rbias VCLAMP VSS $ohms" ".ends"
    }
    set handle [open [file join $here clamp_$name.spice] w]
    puts $handle [join $text \n]
    close $handle
}

# Level and shares: 12.5 nA into 72 MOhm gives VCLAMP = 0.9 V, and at rest
# the clamp carries 50 nA less the leak, so SINK sits at
# 0.45 V - (50 nA - tail - leak) / 1 uA/V, which is 0.40004 V in the first
# two. In normal operation SINK is 50 nA x 1 kOhm below CAP at 0.8 V and the
# clamp draws its tail alone, so each share is 100 x current / 50 nA.
clamp_variant clamp_larger 72Meg 30p 10p
clamp_variant dump_larger 72Meg 10p 30p

# Clamp share just past and just inside 0.1%
clamp_variant share_past 72Meg 52.5p 10p
clamp_variant share_inside 72Meg 47.5p 10p

# Level just below and just above 0.3 V: with no tail and no leak it sits
# at 12.5 nA x R - 0.5 V
clamp_variant level_below 63.6Meg 0 0
clamp_variant level_above 64.4Meg 0 0

# Broken stand-ins: no bias cell, and a netlist cut off in the bias cell
clamp_variant nobias 72Meg 30p 10p 0
set handle [open [file join $here clamp_garbled.spice] w]
puts $handle [join {
    "* Clamp stand-in garbled, written by switch_variants.tcl"
    ".subckt hm_switch CAP SINK EN EN_B VCLAMP VDD VSS"
    "Smain CAP SINK EN VSS ideal"
    "Sdump VDD SINK EN_B VSS ideal"
    ".model ideal sw vt=0.6 vh=0.01 ron=1k roff=1e18"
    ".ends"
    ".subckt hm_clamp_bias VCLAMP CB VDD VSS"
    "Rbias VCLAMP"
} \n]
close $handle
