# Widened gate classes: class -> {factor F reason "measured reason"}.
# One figure per class of arcs, at most spec widen_max (2x) the brief's.
# None is widened.
dict create
