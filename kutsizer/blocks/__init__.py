from dataclasses import replace

from kutsizer.blocks import bias, channel, csa, shaper

# build order, top cell last
REGISTRY = {block.name: block for block in (replace(csa.BLOCK, size=channel.size_front_end, report=csa.report),
                                            shaper.BLOCK, bias.BLOCK, channel.BLOCK)}
