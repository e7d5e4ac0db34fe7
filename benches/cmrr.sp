Channel common-mode rejection
* Differential and common-mode ac at 50 Hz, each with 1 V of input.
.include channel.inc
.include cmrr.inc
.end
