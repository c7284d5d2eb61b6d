# Characterisation errors


class CharacteriseError(RuntimeError):
    pass
