class CharError(Exception):
    """A characterisation that cannot give a trustworthy figure."""


class MeasurementError(CharError):
    """A measurement that ngspice did not deliver as one finite number."""

    def __init__(self, name, why, log=None):
        self.name = name
        super().__init__(f"measurement {name} {why}" + (f"; see {log}" if log else ""))
