# tests/posts.py: running a bench's post on a run folder written by a test.


def run_post(main, tmp_path, capsys, text, name="run.log", args=()):
    """(exit code, stdout, stderr) of main on a run folder holding text as `name`."""
    (tmp_path / name).write_text(text)
    code = main(["--dir", str(tmp_path), *args])
    out, err = capsys.readouterr()
    return code, out, err


def refused_by(post, code, out, err):
    """A refusal: exit 1, no figure, one line on stderr that names the post."""
    return code == 1 and out == "" and len(err.splitlines()) == 1 and err.startswith(f"{post}: ")
