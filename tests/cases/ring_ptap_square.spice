* ring_ptap_square: closed ptap ring, one contact row, the smallest square opening
.subckt ring_ptap_square VSS
.ends
