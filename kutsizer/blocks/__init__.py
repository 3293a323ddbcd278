from kutsizer.blocks import bias, channel, csa, shaper

# in build order, the top cell last
REGISTRY = {block.name: block for block in (csa.BLOCK, shaper.BLOCK, bias.BLOCK, channel.BLOCK)}
