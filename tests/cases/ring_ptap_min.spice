* ring_ptap_min: closed ptap ring, one contact row, the narrowest opening
.subckt ring_ptap_min VSS
.ends
