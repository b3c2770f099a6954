from ..sizing import edge
from pkg.benches import packet
