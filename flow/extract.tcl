gds readonly true
gds read $::env(FLOW_GDS)
load dac_decoder
select top cell
extract no all
extract do local
extract unique
extract all
ext2spice lvs
ext2spice -o $::env(FLOW_SPICE)
quit -noprompt
