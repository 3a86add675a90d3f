# Flat C-only extraction of one drawn block, every finger its own device: CELL, GDS and OUT come
# from the environment. python/merge_fingers.py then joins the fingers for the whole-circuit benches.
set cell $env(CELL)
set out $env(OUT)
file mkdir $out

gds read $env(GDS)
load $cell
select top cell

extract path $out
extract all

ext2spice hierarchy off
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge none
ext2spice subcircuit top on
ext2spice -p $out -o $out/$cell.flat.spice
quit -noprompt
