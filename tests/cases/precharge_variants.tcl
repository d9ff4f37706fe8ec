# Write the precharge switch stand-ins that the bench tests simulate

set here [file dirname [info script]]

# Ideal switches from a node just below or above VDD onto F and ST, closed
# while PRE_B is low, and leakage as currents from VDD into each node
proc variant {name args} {
    global here
    set o [dict merge {-f_offset 0 -st_offset 0 -f_leak 0 -st_leak 0} $args]
    set text [list "* Precharge stand-in $name, written by precharge_variants.tcl" \
        ".subckt hm_precharge F ST PRE_B VDD" \
        "Vnear_f VDD NEAR_F [dict get $o -f_offset]" \
        "Vnear_st VDD NEAR_ST [dict get $o -st_offset]" \
        "Sf NEAR_F F VDD PRE_B closed" \
        "Sst NEAR_ST ST VDD PRE_B closed" \
        "Ileak_f VDD F [dict get $o -f_leak]" \
        "Ileak_st VDD ST [dict get $o -st_leak]" \
        ".model closed sw vt=0.6 vh=0.01 ron=1k roff=1e18" \
        ".ends"]
    set handle [open [file join $here precharge_$name.spice] w]
    puts $handle [join $text \n]
    close $handle
}

# Settling: a switch of 1 kohm settles fully within the pulse, so each node
# ends at its offset from VDD. The larger offset sits on F or on ST, and one
# node ends above VDD.
variant settle_past_f -f_offset 10.3u -st_offset 9.7u
variant settle_inside_f -f_offset 9.7u -st_offset 9u
variant settle_past_st -f_offset 9.7u -st_offset 10.3u
variant settle_inside_st -f_offset 9u -st_offset 9.7u
variant settle_past_above -f_offset 9u -st_offset -10.3u

# Leakage: 120 pA into F, and into ST four times that less or more, so the
# mismatch leak_f - leak_st / 4 is 3.2 pA or 3.0 pA either way
variant leak_common -f_leak 120p -st_leak 480p
variant leak_past_pos -f_leak 120p -st_leak 467.2p
variant leak_inside_pos -f_leak 120p -st_leak 468p
variant leak_past_neg -f_leak 120p -st_leak 492.8p
variant leak_inside_neg -f_leak 120p -st_leak 492p

# A netlist cut off in the middle of a line
set handle [open [file join $here precharge_garbled.spice] w]
puts $handle [join {
    "* Precharge stand-in garbled, written by precharge_variants.tcl"
    ".subckt hm_precharge F ST PRE_B VDD"
    "Vnear_f VDD NEAR_F 0"
    "Sf NEAR_F F VDD"
} \n]
close $handle
