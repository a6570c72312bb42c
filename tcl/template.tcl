namespace eval otkeep {
    # Magic layer of each planned layer.  Poly and contacts come from the
    # gencell and are only modelled, and so does diffusion but for the
    # bridges between neighbours, whose net field holds n or p.
    variable magic_layers {li locali met1 metal1 mcon viali}
    variable diffusion_layers {n ndiffusion p pdiffusion}

    # circuits of the cells drawn in this session, for otkeep::views
    variable circuits [dict create]

    # mcon cuts of each drawn cell, which Magic's lef write leaves out
    variable cuts [dict create]

    # Magic's feedback entries while each cell was drawn
    variable drawn_feedback [dict create]
}

proc otkeep::internal {um} {
    return [expr {int(round($um * 200.0))}]
}

proc otkeep::box_um {x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc otkeep::hint {x1 y1 x2 y2} {
    return "[internal $x1] [internal $y1] [internal $x2] [internal $y2]"
}

# gencell devices
#
# Each device comes from magic::gencell, is moved so that its diffusion
# lies where the plan put it, and is flattened into the cell so that the
# diffusion and contacts of neighbours merge into one strip.

proc otkeep::draw_device {cell device} {
    set instance [string map {- _} [dict get $device name]]
    set parameters [gencell_parameters $device]
    box values 0 0 0 0
    magic::gencell sky130::[dict get $device model] $instance {*}$parameters

    # the gencell's drawn sizes must be the ones asked for, never clamped
    set definition [instance list celldef $instance]
    set drawn [cellname list property $definition parameters]
    foreach key {w l} {
        set asked [dict get $parameters $key]
        if {abs([dict get $drawn $key] - $asked) > 1e-6} {
            error "otkeep: the gencell drew [dict get $device name] with $key [dict get $drawn $key] for $asked"
        }
    }

    # where the gencell put the diffusion
    select cell $instance
    set placed [box values]
    load $definition
    select top cell
    set own [box values]
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area ndiff,pdiff,ndc,pdc,nfet,pfethvt
    set diffusion [select bbox]
    select clear
    select area pc
    set contact [select bbox]
    load $cell
    set dx [expr {[lindex $placed 0] - [lindex $own 0]}]
    set dy [expr {[lindex $placed 1] - [lindex $own 1]}]

    # move onto the plan and compare with the model
    set model [device_model $device]
    set want [lrange [lsearch -inline -index 0 $model diff] 2 5]
    set moveby_x [expr {[internal [lindex $want 0]] - ([lindex $diffusion 0] + $dx)}]
    set moveby_y [expr {[internal [lindex $want 1]] - ([lindex $diffusion 1] + $dy)}]
    select cell $instance
    move to [expr {[lindex $placed 0] + $moveby_x}] [expr {[lindex $placed 1] + $moveby_y}]
    set width [expr {[lindex $diffusion 2] - [lindex $diffusion 0]}]
    set height [expr {[lindex $diffusion 3] - [lindex $diffusion 1]}]
    if {$width != [internal [lindex $want 2]] - [internal [lindex $want 0]] || $height != [internal [lindex $want 3]] - [internal [lindex $want 1]]} {
        error "otkeep: the gencell drew [dict get $device name] with another diffusion than the model"
    }
    set pad [lsearch -inline -index 0 $model pc]
    if {$pad ne ""} {
        set shift_x [expr {$dx + $moveby_x}]
        set shift_y [expr {$dy + $moveby_y}]
        foreach index {0 1 2 3} value [lrange $pad 2 5] {
            set offset [expr {$index % 2 ? $shift_y : $shift_x}]
            if {[lindex $contact $index] + $offset != [internal $value]} {
                error "otkeep: the gencell drew the poly contact of [dict get $device name] elsewhere than the model"
            }
        }
    }
    select clear
    flatten -doinplace $instance
    cellname delete $definition -noprompt
}

# cell frame and drawing

proc otkeep::draw {plan} {
    variable magic_layers
    variable diffusion_layers
    set cell [dict get $plan name]
    set width [dict get $plan width]
    set height $otkeep::rules::cell_height

    # Magic answers the cell's name for a cell that exists and 0 otherwise
    if {[cellname list exists $cell] ne "0"} {
        cellname delete $cell -noprompt
    }
    load $cell -silent
    units internal
    snap internal
    drc off

    foreach device [dict get $plan devices] {
        draw_device $cell $device
    }

    # wires
    foreach shape [dict get $plan shapes] {
        lassign $shape layer net x1 y1 x2 y2 origin
        if {$origin eq "device"} continue
        box_um $x1 $y1 $x2 $y2
        if {$layer eq "diff"} {
            paint [dict get $diffusion_layers $net]
        } elseif {[dict exists $magic_layers $layer]} {
            paint [dict get $magic_layers $layer]
        }
    }

    # wells and the implant and marker bands
    set overhang $otkeep::rules::nwell_overhang
    lassign $otkeep::rules::nwell_band low high
    box_um [expr {-$overhang}] $low [expr {$width + $overhang}] $high
    paint nwell
    foreach {name band} [list NSDM $otkeep::rules::nsdm_band PSDM $otkeep::rules::psdm_band \
            HVTP $otkeep::rules::hvtp_band STDCELL $otkeep::rules::marker_band] {
        property MASKHINTS_$name [hint 0 [lindex $band 0] $width [lindex $band 1]]
    }
    property FIXED_BBOX [hint 0 0 $width $height]
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"

    # ports in the schematic's order
    set index 0
    foreach net [dict get $plan ports] {
        incr index
        switch -- $net {
            VGND { set layer metal1; set x 0.23; set y 0; set use ground }
            VPWR { set layer metal1; set x 0.23; set y $height; set use power }
            VNB {
                set layer pwell; set x 0.23; set y 0; set use ground
                box_um 0.145 -0.085 0.315 0.085
                paint pwell
            }
            VPB { set layer nwell; set x 0.23; set y $height; set use power }
            default {
                set layer locali
                lassign [lsearch -inline -index 0 [dict get $plan pins] $net] -> x y
                set use signal
            }
        }
        box_um [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        label $net FreeSans 0.2um 0 0 0 c $layer
        port make $index
        if {$net in {VGND VPWR VPB VNB}} {
            port $net class bidirectional
        } elseif {$net eq "X"} {
            port $net class output
        } else {
            port $net class input
        }
        port $net use $use
        if {$net in {VGND VPWR}} {
            port $net shape abutment
        }
    }

    # inner nets that benches probe
    foreach label [dict get $plan labels] {
        lassign $label net x1 y1 x2 y2
        box_um $x1 $y1 $x2 $y2
        label $net FreeSans 0.2um 0 0 0 c locali
    }

    box_um 0 0 $width $height
    select clear
    return $cell
}
