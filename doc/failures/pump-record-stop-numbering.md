# Pump record run: stops numbered after the saved vectors

When the pump bench's record run was made to save only the vectors that it reads (v(cmp_q), v(vctrl) and v(vset)), every read of the comparator landed at the wrong instant, and the bench's own check of its planned reads (check_reads) failed the run.

Cause: ngspice numbers each `save` and each `stop` together from 1 in the order given, so the three saves took numbers 1 to 3 and every `delete N` that the bench issued after a stop had fired removed the wrong stop.

Fix: one_shot_stops counts the saved vectors before it numbers the stops, and a known-answer case with two saved vectors checks the numbering (tests, pump bench). Every figure of the pump bench at tt, in five samples and in the slow-cold row was then the same as before the change.
