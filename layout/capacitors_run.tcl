# Draw caps_hq_first and caps_hq_second alone, from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/capacitors_run.tcl

set root [pwd]
source $root/layout/capacitors.tcl
drc off
file mkdir $root/build/layout/caps
cd $root/build/layout/caps

foreach draw {caps::draw_first caps::draw_second} {
    set cell [$draw]
    select top cell
    units microns
    puts "cell $cell bbox [box values]"
    writeall force
    gds write $root/build/layout/$cell.gds
}

foreach pin $caps::pins {
    puts "pin $pin"
}
quit -noprompt
