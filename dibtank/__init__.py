from . import measure, raw
