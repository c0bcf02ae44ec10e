# Magic's full rule set on one built layout, with the kit's magicrc. GDS and CELL come from the environment.
gds readonly true
gds read $env(GDS)
load $env(CELL)
select top cell
drc style drc(full)
drc check
drc catchup

set found [drc listall why]
puts "magic drc: [expr {[llength $found] / 2}] rules broken in $env(CELL)"
foreach {why boxes} $found {
    puts "[llength $boxes] x $why"
}
quit -noprompt
