# A choice for tests/bias.test without the entries list
namespace eval budget::choice {}
