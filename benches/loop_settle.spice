* The loop bench starts its operating point from the node voltages at the end of this run of the
* clamp bench's fixture: started from nodesets alone, it settled with the cells at a metastable
* middle (design notes, Failures met).
.control
set num_threads=1
set filetype=ascii
tran 1n 40u 39.9u 20n
write settle.raw
.endc
