saptca loop gain in the transfer phase with the later converter's array on the outputs
.include loop.sp

* 3.4 pF on each output in place of the bench's 2 pF
.param cload=3.4p
.end
