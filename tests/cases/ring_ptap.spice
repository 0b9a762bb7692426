* ring_ptap: closed ptap ring, one contact row
.subckt ring_ptap VSS
.ends
