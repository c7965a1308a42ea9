* Livaro whole modulator, two -14 dBFS tones at bins 7 and 85 of 768 cycles
.param bin_out=85
.include sweeps/stf_tran.inc
