from .core import RetargetError, retarget
from .ymap import YMap, device_map, metal2_map
