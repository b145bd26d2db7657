# A relock started its trim at the previous trim's high code

In the logic bench's loss-and-relock case the DAC went 512, 768, 256, 768 after the second band
search, where 512, 256, 768 was expected. The trim keeps its high code (768) after a calibration so
that the ring does not move while the divisions run, and only cleared it when the next calibration
started. The sequencer copies the trim's code to the DAC from the first cycle of the trim state,
one cycle before the trim had seen its start, so every calibration after the first sent 768 across
for a few reference cycles. The bench then found no end of band search, since it looks for the step
from 512 to 256.

Fix: the trim returns its code to 256 at the cycle its result leaves (and on its two failures), so
the next calibration starts at the right code. The DAC still holds 768 through the divisions.
