class TrimError(Exception):
    """A failure that stops the procedure. The message is shown to the operator as it is."""


class WindowMissed(TrimError):
    """The supply window of one measurement held no rising edge of vok. early tells whether the
    edge came before the window began."""

    def __init__(self, message, early):
        super().__init__(message)
        self.early = early
