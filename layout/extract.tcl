# lewsc_ota extracted flat with its wiring capacitance, parallel fingers merged

set root [file dirname [file dirname [file normalize [info script]]]]
crashbackups stop
drc off
cd $root/build/layout

gds read lewsc_ota.gds
cellname rename lewsc_ota lewsc_ota_drawn
load lewsc_ota_drawn
flatten lewsc_ota
load lewsc_ota

# Ports in the schematic's order
set index 1
foreach name {vdd vss inp inn outp outn vocm vbp vbpc vbnc vbn cms cmg phi1 phi1b phi2 phi2b pre preb} {
    goto $name
    port make $index
    incr index
}

extract do local
extract do aliases
extract no resistance
extract all

# Conservative merging writes each finger group as one finger's W and junction areas with M
# fingers. The kit's MOS wrapper hands M to PSP as mult, so the group simulates as its fingers do;
# only an end finger's larger drain is lost, 0.9 of XMT's 15.7 um2 on tail.
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o lewsc_ota.magic.spice
quit -noprompt
