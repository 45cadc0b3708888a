# ----------------------------------------------------------------------------
# lef.tcl   Magic: LEF abstract of one cell from its GDS
# ----------------------------------------------------------------------------

set cell $env(CELL)
set gds  $env(GDS)
set lef  $env(LEF)

gds readonly true
gds read $gds
load $cell
select top cell

# The port commands need a box to work in.
box 0 0 1 1

# Abstract
property LEFclass    "CORE"
property LEFsite     "CoreSite"
property LEFsymmetry "X Y"

# Pin kinds
foreach {name class use} $env(PINS) {
    port $name class $class
    port $name use $use
}

lef write $lef.body -pinonly
quit -noprompt
