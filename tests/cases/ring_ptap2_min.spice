* ring_ptap2_min: closed ptap ring, two contact rows, the narrowest opening
.subckt ring_ptap2_min VSS
.ends
