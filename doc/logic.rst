===================================
anchorclock logic (not built yet)
===================================

1 Function
==========

The logic runs on CLK100 and holds the start-up sequencer, the band search,
the lock and loss-of-lock detectors and the register block. It is not written
yet and stands in ``signoff/pending`` under ``logic``. The rules below are
binding on it.

2 Start-up
==========

The search must not start before the bias, the tank amplitude and the held
VCTRL have settled. The wait is 96 CLK100 cycles, and it must be checked
against a transistor start-up run from discharged nodes with EN stepped at
every corner. The measured time is passed to the model.

3 Lock and loss of lock
=======================

The detector accumulates the difference FBH count less TARGET over successive
128-cycle windows and never clears the sum while the loop runs. LOCKED is set
only after the sum has stayed within one count over several windows in a row.
LOCKED is cleared and the sticky LOL flag is set once the sum moves by two
counts or more from where LOCKED was set. A VCO that sits at a band's edge and
slips cycles therefore reads as unlocked, even where each window misses the
target by one or two counts.
