from .core import RetargetError, retarget
from .ymap import YMap, device_map, island_map, metal2_map
