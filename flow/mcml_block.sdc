# mcml_block: the differential clock at the stretch row's 6 GHz
# The block's timing is not signed off here; the clock only marks CK and CKB as clock nets for the router.
create_clock -name CK -period 0.1667 [get_ports CK]
create_clock -name CKB -period 0.1667 -waveform {0.0833 0.1667} [get_ports CKB]
