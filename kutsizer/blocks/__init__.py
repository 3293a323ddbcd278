from kutsizer.blocks import bias, channel, csa

# in build order, the top cell last
REGISTRY = {block.name: block for block in (csa.BLOCK, bias.BLOCK, channel.BLOCK)}
