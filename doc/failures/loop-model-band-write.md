# Model band write lost in reset

The loop bench forces the model's band to the lock band through the logic's BAND and CTRL registers. At the slow corner the model ran on band 4 although the transistor search had picked band 2, and the bench stopped because the model was not locked on band 2 before the phase step. At the typical corner the lock band is 4, the register's reset value, so the fault did not show.
The writes were issued at reset release, while the registers were still held by the logic's reset synchroniser, so the BAND write was lost and only the later CTRL write took effect.
The writes are now issued 60 ns after release, after the synchroniser and well before the sequencer's 32-cycle start wait ends, and the bench checks the model's band on every cycle before the step.
