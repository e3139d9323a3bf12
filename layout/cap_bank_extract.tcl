# ==============================================================================
# cap_bank_extract.tcl  Flat capacitance extraction of the bank, Magic
# ==============================================================================

# Same extraction style as the sign-off's own (capacitance only, flat, every
# parasitic kept), without its renaming, so that the labels name the nets.
crashbackups stop
drc off
cd build/layout
gds read cap_bank.gds
load cap_bank
select top cell
expand

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o cap_bank_flat.spice
quit -noprompt
