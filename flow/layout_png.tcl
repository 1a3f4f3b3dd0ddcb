# FLOW_RESULTS=DIR PNG=FILE openroad -no_init -exit flow/layout_png.tcl: the routed logic as a picture
read_db $::env(FLOW_RESULTS)/6_final.odb

# The display controls only exist once the viewer runs, so the drawing is done inside it.
proc draw {} {
    gui::fit
    gui::set_display_controls "Instances/Physical/Fill cell" visible false
    gui::set_display_controls "Nets/Power" visible false
    gui::set_display_controls "Nets/Ground" visible false
    gui::set_display_controls "Misc/Scale bar" visible true
    set height [ord::dbu_to_microns [[[ord::get_db_block] getBBox] getDY]]
    save_image -resolution [expr { $height / 800.0 }] $::env(PNG)
}

gui::show draw false
if { ![file exists $::env(PNG)] } {
    puts stderr "layout_png.tcl: no picture written"
    exit 1
}
puts "layout_png.tcl: wrote $::env(PNG)"
