from .lyntrim_model import (BETA, EXCITATIONS, Blocks, ModelError, extract, first_order_gain, integrated,
                            network_residual, output_noise, output_voltages, supply_gain)

__all__ = ["BETA", "EXCITATIONS", "Blocks", "ModelError", "extract", "first_order_gain", "integrated",
           "network_residual", "output_noise", "output_voltages", "supply_gain"]
