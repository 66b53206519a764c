# Run by finish.py as: magic -dnull -noconsole -rcfile <kit magicrc> implants.tcl
# with CHOX_CELL, CHOX_IN and CHOX_OUT in the environment.

random seed 1
gds readonly false
gds read $env(CHOX_IN)
load $env(CHOX_CELL)
select top cell
gds write $env(CHOX_OUT)
quit -noprompt
