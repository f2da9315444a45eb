from gaulay.blocks.pump import xcp
