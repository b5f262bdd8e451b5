# Model stepped the transistor run with its moduli a cycle off

With the reworked divider the loop bench's model agreement at tt read 24.7% against 16.2% with the earlier cells, although the two transistor runs carried the same net charge for the same phase error (0.78 to 0.87 of the static up current times the error less the lock offset, in every cycle of both). The two runs' divider periods after the compared reference edges were the modulator's sequence from its first and its second modulus, a cycle apart, because the reworked chain takes its first cycle differently after start-up.

Cause: the model's transistor comparison took the modulator's sequence from its start. In the model's stepping, modulus k is the divider period that ends at edge k, and modulus 0 only sets the start, so the sequence from its start gave the first compared period the second modulus. It matched the reworked chain by chance and was a cycle off for the earlier one.

Fix: the bench counts the input periods between the divider edges paired with the compared reference edges, finds that stretch in the modulator's sequence, and steps the model with it (aligned_moduli in the loop corner script, with known-answer tests). The settling run's behavioural divider starts at the sequence's start, so its comparison is unchanged. With the moduli aligned, model_agreement at tt is 29.3% with the earlier cells and 24.7% with the reworked ones (signoff sim signoff/olovar.toml loop --corner tt, on a copy of the tree of e5fe3a5 with the fix and on the reworked tree of commit 680a64d, later reverted). The clean-clone run of d57e167, with the earlier cells, gives 29.3, 7.4 and 31.3% at tt, ss_hot and ff_cold, over the row's 20% at two corners, and the row is on the open list.
