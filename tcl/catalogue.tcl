namespace eval otkeep {
    variable prefix otkeep

    # Widths and lengths are in um, and a keeper is its form, width and
    # length as otkeep::parse_keeper reads them, chosen by the keeper study
    # for the drawn cells.  pulldown is the pull-down expression between dyn
    # and foot.  Each drive lists its device sizes;
    # drive 2 doubles the inverter and the pull-down with a second finger.
    variable catalogue {
        dand2 {
            kind domino group central nearest and2_1
            function {CLK & A & B} pulldown {A & B} inputs {A B}
            drives {1 {pulldown 0.65 foot 0.65 precharge 0.42 keeper {single 0.84 0.65} inverter {1.0 0.42} fingers 1}}
        }
        dand4 {
            kind domino group central nearest and4_1
            function {CLK & A & B & C & D} pulldown {A & B & C & D} inputs {A B C D}
            drives {
                1 {pulldown 0.65 foot 0.65 precharge 0.42 keeper {single 0.84 0.8} inverter {1.0 0.42} fingers 1}
                2 {pulldown 0.65 foot 0.65 precharge 0.42 keeper {single 1.0 0.65} inverter {1.0 0.42} fingers 2}
            }
        }
        dor4 {
            kind domino group central nearest or4_1
            function {CLK & (A | B | C | D)} pulldown {A | B | C | D} inputs {A B C D}
            drives {1 {pulldown 0.42 foot 0.65 precharge 0.42 keeper {single 0.84 0.65} inverter {1.0 0.42} fingers 1}}
        }
        dor8 {
            kind domino group second nearest or4_2
            function {CLK & (A | B | C | D | E | F | G | H)} pulldown {A | B | C | D | E | F | G | H}
            inputs {A B C D E F G H}
            drives {2 {pulldown 0.42 foot 0.65 precharge 0.42 keeper {single 1.0 0.65} inverter {1.0 0.42} fingers 2}}
        }
        dao21 {
            kind domino group central nearest a21o_1
            function {CLK & (A1 & A2 | B1)} pulldown {A1 & A2 | B1} inputs {A1 A2 B1}
            drives {1 {pulldown 0.65 foot 0.65 precharge 0.42 keeper {single 0.84 0.65} inverter {1.0 0.42} fingers 1}}
        }
        dao22 {
            kind domino group second nearest a22o_1
            function {CLK & (A1 & A2 | B1 & B2)} pulldown {A1 & A2 | B1 & B2} inputs {A1 A2 B1 B2}
            drives {1 {pulldown 0.65 foot 0.65 precharge 0.42 keeper {single 0.84 0.65} inverter {1.0 0.42} fingers 1}}
        }
        doa22 {
            kind domino group second nearest o22a_1
            function {CLK & (A1 | A2) & (B1 | B2)} pulldown {(A1 | A2) & (B1 | B2)} inputs {A1 A2 B1 B2}
            drives {1 {pulldown 0.65 foot 0.65 precharge 0.42 keeper {single 0.84 0.65} inverter {1.0 0.42} fingers 1}}
        }
        ckdrv {
            kind buffer group central nearest clkbuf_4
            function {A} inputs {A}
            drives {4 {stage1 {1.0 0.42} stage2 {1.0 0.42} fingers 4}}
        }
    }

    # the macro is tiled from the cells above, not drawn by otkeep::cell
    variable macros {
        decode4 {group macro nearest {static hd decoder} cells {dand4_1 dor8_2 dor4_1 ckdrv_4}}
    }

    # rules that every device and keeper must meet (design review DR-2, DR-3, DR-4)
    variable narrowest 0.42
    variable shortest 0.15
    variable keeper_shortest 0.65
    variable keeper_narrowest_default 0.84
    variable keeper_forms {single split}

    # The n band holds one pull-down finger of 0.65 um, and the domino
    # template draws one or two fingers of a device.
    variable pulldown_fingers {1 2}
}

proc otkeep::bases {} {
    variable catalogue
    return [dict keys $catalogue]
}

proc otkeep::entry {base} {
    variable catalogue
    if {![dict exists $catalogue $base]} {
        error "otkeep: unknown cell '$base'; the catalogue has [join [dict keys $catalogue] {, }]"
    }
    return [dict get $catalogue $base]
}

# The catalogue names the nearest kit cell of a base at one drive, and a
# drive of the base is set beside the kit cell of the same drive.
proc otkeep::nearest {base drive} {
    return [regsub {_[0-9]+$} [dict get [entry $base] nearest] ""]_$drive
}

proc otkeep::full_name {base drive} {
    variable prefix
    return ${prefix}_${base}_$drive
}

proc otkeep::release_cells {} {
    variable catalogue
    set names {}
    dict for {base entry} $catalogue {
        foreach drive [dict keys [dict get $entry drives]] {
            lappend names [full_name $base $drive]
        }
    }
    return $names
}
