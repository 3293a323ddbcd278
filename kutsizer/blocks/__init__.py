from kutsizer.blocks import channel, csa

# in build order, the top cell last
REGISTRY = {block.name: block for block in (csa.BLOCK, channel.BLOCK)}
