from .raw import MeasureError, Plot, RawError, read
