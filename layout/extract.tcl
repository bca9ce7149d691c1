# ---------------------------------------------------------------------------
# extract.tcl   Capacitance extraction of the drawn DILFD
# ---------------------------------------------------------------------------
# Wire resistance is not extracted. Parallel fingers are merged afterwards by
# layout/merge.py.

crashbackups stop
drc off
gds read dilfd.gds
load dilfd
flatten dilfd_flat
load dilfd_flat
select top cell
expand

# ---------------------------------------------------------------- extraction
extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o dilfd_flat.spice

quit -noprompt
