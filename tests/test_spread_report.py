from arntrack import spread_report

DOC = "# T_SAE model\n\n## Spread of T_SAE\n\nThe law.\n\n## Split and the trim search\n\nThe split.\n"


def figures(model_ratio):
    result = {"sigma_ratio": 2.0, "sigma_ratio_low": 1.6, "sigma_ratio_high": 2.5, "model_sigma_ratio": model_ratio}
    for code, sigma in ((0, 0.8), (7, 0.4)):
        result.update({f"model_sigma_code{code}_pct": sigma, f"sigma_code{code}_pct": sigma,
                       f"sigma_code{code}_low_pct": 0.8 * sigma, f"sigma_code{code}_high_pct": 1.2 * sigma,
                       f"model_tsae_code{code}_ns": 2.0, f"tsae_code{code}_ns": 2.1})
    return result


def test_block_goes_at_the_end_of_its_section_once():
    block = spread_report.report({"tt": figures(2.2), "ss_hot": figures(3.0)}, "a run")
    once = spread_report.replace_section(DOC, block)
    assert spread_report.replace_section(once, block) == once
    assert once.index("The law.") < once.index(spread_report.HEADING) < once.index("## Split")
    assert once.endswith("## Split and the trim search\n\nThe split.\n")


def test_second_samples_are_quoted_when_given():
    block = spread_report.report({"tt": figures(2.2)}, "a run", second={"tt": figures(1.9)})
    assert "draw afresh and give ratios of 2.00 (1.60 to 2.50) at tt, against the model's 1.90" in block


def test_conclusion_names_the_corner_outside():
    text = spread_report.conclusion({"tt": figures(2.2), "ss_hot": figures(3.0)})
    assert "inside the measured 90 % interval at tt and above it at ss_hot" in text
