# Run by penfield.py in its run folder as:
#   magic -dnull -noconsole -rcfile <kit magicrc> rc_extract.tcl
# with CHOX_CELL, CHOX_IN (GDS) and CHOX_OUT (rc netlist) in the environment.

random seed 1
gds readonly true
gds read $env(CHOX_IN)
load $env(CHOX_CELL)
select top cell

# EXTRACTION
extract all
ext2sim labels on
ext2sim
extresist all

# RC NETLIST
# The lvs style leaves out Magic's own capacitors, as the signoff netlist's
# wiring capacitors are used instead.
ext2spice lvs
ext2spice extresist on
ext2spice -o $env(CHOX_OUT)
quit -noprompt
