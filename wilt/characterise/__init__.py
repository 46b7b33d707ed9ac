class CharacteriseError(RuntimeError):
    pass
