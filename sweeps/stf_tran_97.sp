* Livaro whole modulator, two -14 dBFS tones at bins 7 and 97 of 768 cycles
.param bin_out=97
.include sweeps/stf_tran.inc
