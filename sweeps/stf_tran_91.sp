* Livaro whole modulator, two -14 dBFS tones at bins 7 and 91 of 768 cycles
.param bin_out=91
.include sweeps/stf_tran.inc
