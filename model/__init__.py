from .lyntrim_model import (EXCITATIONS, Blocks, ModelError, extract, first_order_gain, integrated,
                            network_residual, output_noise, output_voltages, supply_gain)

__all__ = ["EXCITATIONS", "Blocks", "ModelError", "extract", "first_order_gain", "integrated", "network_residual",
           "output_noise", "output_voltages", "supply_gain"]
