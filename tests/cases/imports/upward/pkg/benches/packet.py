from ..sizing import pump
from . import transfer
