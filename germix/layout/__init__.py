# folded_mixer layout compiler
