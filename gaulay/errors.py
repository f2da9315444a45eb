class InputError(ValueError):
    """A bad argument, named so that the message says which one."""

    def __init__(self, argument, detail):
        super().__init__(f"argument {argument}: {detail}")
        self.argument = argument
        self.detail = detail
