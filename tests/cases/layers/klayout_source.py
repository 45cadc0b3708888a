# ----------------------------------------------------------------------------
# klayout_source.py   layer map source inside KLayout's Python
# ----------------------------------------------------------------------------

import sys

sys.path.insert(0, root)

from yomdel import layers

print(layers.SOURCE, *layers.layer("Metal1.drawing"))
