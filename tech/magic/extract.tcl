# siloop: Magic extraction of one cell from GDS into an ngspice netlist.
# Template: siloop.verify.extract fills the @NAME@ fields; run with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc <this>
# in a scratch directory (Magic writes .ext files into its working directory).
# Pitfall: do not use "extract no all" followed by selective "extract do ..."
# (coupling caps came out ~56x too big); keep "extract do all".
# With R (extresist), Magic 8.3.629 writes each coupling capacitor twice: once to ground on
# both of its nets, and again as a coupling capacitor where a net keeps its name (its ports);
# so the R+C run also writes the same .ext without extresist (every capacitor once), and
# siloop.verify.rcmerge takes the resistors from the first netlist and the capacitors from
# the second.

gds read {@GDS@}
if {[lsearch -exact [cellname list allcells] {@TOP@}] < 0} {
    puts "SILOOP_ERROR: cell @TOP@ not found in @GDS@"
    quit -noprompt
}
load {@TOP@}
select top cell
extract style ngspice()
extract do all
@RC_EXTRACT@
extract all
@RC_RESIST@
ext2spice lvs
@RC_SPICE@
ext2spice cthresh @CTHRESH@
ext2spice -o {@OUT@}
@RC_CAPS@
puts "SILOOP_DONE"
quit -noprompt
