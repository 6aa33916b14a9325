Cancel mode set twice in the power decks
========================================

The power command sets ``.param cancel`` in its analog and logic decks from SIGNOFF_CANCEL. Its
first version required exactly one such line in the composed deck, and the first run with
``--at cancel=1`` failed with "2 .param cancel lines", because signoff's header carries the row's
parameter too. The command now counts the line in the deck file alone, where it must appear once,
and sets every ``.param cancel`` line of the composed deck to the mode of the run, so the header's
line and the deck's agree.
