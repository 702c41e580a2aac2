# Yosys JSON statistics, written for the cell count's known-answer tests

good = """
{
   "creator": "Yosys 0.69",
   "modules": {
      "\\\\rx_lane": {
         "num_wires": 40,
         "num_cells": 7,
         "area": 1.2,
         "num_cells_by_type": {
            "DFFASRHQNx1_ASAP7_75t_R": 3,
            "INVx1_ASAP7_75t_R": 4
         }
      }
   }
}
"""

other_module = """
{
   "modules": {
      "\\\\rx_common": {
         "num_cells": 7,
         "num_cells_by_type": {"INVx1_ASAP7_75t_R": 7}
      }
   }
}
"""

sum_short = """
{
   "modules": {
      "\\\\rx_lane": {
         "num_cells": 14,
         "num_cells_by_type": {"DFFASRHQNx1_ASAP7_75t_R": 3, "INVx1_ASAP7_75t_R": 4}
      }
   }
}
"""

unmapped = """
{
   "modules": {
      "\\\\rx_lane": {
         "num_cells": 7,
         "num_cells_by_type": {"$_AND_": 3, "INVx1_ASAP7_75t_R": 4}
      }
   }
}
"""

empty = """
{
   "modules": {
      "\\\\rx_lane": {
         "num_cells": 0,
         "num_cells_by_type": {}
      }
   }
}
"""

garbled = """
Found gzip magic in file `SIMPLE.lib.gz', decompressing using zlib.
{
   "modules": {
"""

top_good = """
{
   "modules": {
      "\\\\coulane_rx": {
         "num_cells": 17,
         "num_cells_by_type": {"rx_common": 1, "rx_lane": 16}
      }
   }
}
"""

top_with_logic = """
{
   "modules": {
      "\\\\coulane_rx": {
         "num_cells": 18,
         "num_cells_by_type": {"$_DFF_PP0_": 1, "rx_common": 1, "rx_lane": 16}
      }
   }
}
"""

top_lane_missing = """
{
   "modules": {
      "\\\\coulane_rx": {
         "num_cells": 16,
         "num_cells_by_type": {"rx_common": 1, "rx_lane": 15}
      }
   }
}
"""
